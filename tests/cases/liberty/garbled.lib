/* A platform-style Liberty cut short inside a pin group, with a brace missing after pin (A. */
library (asap7sc7p5t_INVBUF_SLVT_TT_garbled) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  nom_voltage : 0.7;
  nom_temperature : 25;
  cell (INVx8_ASAP7_75t_SL) {
    area : 0.1458;
    pin (A {
      direction : input;
      capacitance :
  }
