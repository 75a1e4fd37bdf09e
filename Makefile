# ubiety-pi: `make run` builds the committed library, `make test` is the test command
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNERS := tt ss ff
CELLS := INVx8_ASAP7_75t_SL BUFx4_ASAP7_75t_L AOI22xp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_L MAJx2_ASAP7_75t_SL FAx1_ASAP7_75t_R
SAMPLE := INVx8_ASAP7_75t_SL XOR2xp5_ASAP7_75t_L
# FAx1_ASAP7_75t_R misses its midpoints at every corner; signoff/pending gives the figures
LEAVE_OUT := FAx1_ASAP7_75t_R/tt FAx1_ASAP7_75t_R/ss FAx1_ASAP7_75t_R/ff
# HOST:PORT of a dask scheduler that takes the ngspice jobs of `make run` in place of the local pool
SCHEDULER ?=
ON_SCHEDULER := $(if $(SCHEDULER),--scheduler $(SCHEDULER))

.PHONY: run drivers xtalk test report report-lines report-drivers report-xtalk

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e .
	touch $@

run: $(VENV)/installed
	$(BIN)/ubiety-pi characterise --cells $(CELLS) --corners $(CORNERS) \
		--library liberty/ubiety --sample $(SAMPLE) --sample-library liberty/sample/ubiety_sample \
		--leave-out $(LEAVE_OUT) $(ON_SCHEDULER)
	$(MAKE) drivers
	$(MAKE) xtalk

# chain models of every arc at every corner, the committed drivers/CORNER.json and
# drivers/sample/CORNER.json, and reports/drivers.md and the driver rows of signoff/pending
drivers: $(VENV)/installed
	$(BIN)/ubiety-pi drivers --cells $(CELLS) --corners $(CORNERS) --out build/drivers \
		--models drivers --sample $(SAMPLE) $(ON_SCHEDULER)
	$(MAKE) report-drivers
	$(BIN)/ubiety-pi pending-drivers drivers signoff/pending --corners $(CORNERS)

# the xtalk bench's cases at every corner on our own header, with MRTD on the fitted laws beside
# the tables, and reports/xtalk.md
xtalk: $(VENV)/installed
	$(BIN)/ubiety-pi xtalk --corners $(CORNERS) --laws printed smooth
	$(MAKE) report-xtalk

# each stage prints its wall and core time
test: $(VENV)/installed
	@echo "=== stage pytest"; time $(BIN)/pytest -q -n auto --dist loadfile
	@echo "=== stage sample rebuild"; \
		time $(BIN)/ubiety-pi characterise --cells $(SAMPLE) --corners $(CORNERS) --library build/lib/ubiety_sample
	@echo "=== stage drivers"; time $(BIN)/ubiety-pi drivers --cells $(SAMPLE) --corners $(CORNERS) --forms table \
		--out build/drivers-sample --models build/drivers-sample/models \
		&& $(BIN)/ubiety-pi compare-drivers build/drivers-sample/models drivers/sample --corners $(CORNERS) \
		&& $(BIN)/ubiety-pi report-drivers build/drivers-sample build/reports/drivers.md
	@echo "=== stage mapping"; time $(BIN)/ubiety-pi map --designs tests/cases/mapping/designs.list \
		--liberty $(foreach corner,$(CORNERS),liberty/ubiety_$(corner).lib)
	@echo "=== stage signoff"; time signoff run signoff/ubiety.toml
	@echo "=== stage pending"; time $(BIN)/ubiety-pi pending signoff/pending signoff/ubiety.toml

report: $(VENV)/installed
	$(BIN)/ubiety-pi report-liberty build/signoff/ubiety/report.json reports/liberty.md

report-drivers: $(VENV)/installed
	$(BIN)/ubiety-pi report-drivers build/drivers reports/drivers.md

report-lines: $(VENV)/installed
	$(BIN)/ubiety-pi report-lines build/xtalk reports/lines.md

report-xtalk: $(VENV)/installed
	$(BIN)/ubiety-pi report-xtalk build/xtalk reports/xtalk.md
