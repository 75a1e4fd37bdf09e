/* The six drivers with their pins and functions only, for mapping tests. No timing. */
library (functions) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  cell (INVx8_ASAP7_75t_SL) {
    area : 0.2;
    pin (A) { direction : input; capacitance : 1; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (BUFx4_ASAP7_75t_L) {
    area : 0.2;
    pin (A) { direction : input; capacitance : 1; }
    pin (Y) { direction : output; function : "A"; }
  }
  cell (AOI22xp5_ASAP7_75t_R) {
    area : 0.2;
    pin (A1) { direction : input; capacitance : 1; }
    pin (A2) { direction : input; capacitance : 1; }
    pin (B1) { direction : input; capacitance : 1; }
    pin (B2) { direction : input; capacitance : 1; }
    pin (Y) { direction : output; function : "!((A1 * A2) + (B1 * B2))"; }
  }
  cell (XOR2xp5_ASAP7_75t_L) {
    area : 0.2;
    pin (A) { direction : input; capacitance : 1; }
    pin (B) { direction : input; capacitance : 1; }
    pin (Y) { direction : output; function : "A ^ B"; }
  }
  cell (MAJx2_ASAP7_75t_SL) {
    area : 0.2;
    pin (A) { direction : input; capacitance : 1; }
    pin (B) { direction : input; capacitance : 1; }
    pin (C) { direction : input; capacitance : 1; }
    pin (Y) { direction : output; function : "(A * B) + (A * C) + (B * C)"; }
  }
  cell (FAx1_ASAP7_75t_R) {
    area : 0.3;
    pin (A) { direction : input; capacitance : 1; }
    pin (B) { direction : input; capacitance : 1; }
    pin (CI) { direction : input; capacitance : 1; }
    pin (CON) { direction : output; function : "!((A * B) + (A * CI) + (B * CI))"; }
    pin (SN) { direction : output; function : "!(A ^ B ^ CI)"; }
  }
}
