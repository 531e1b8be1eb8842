PYTHON ?= python3
JOBS ?= 2
KIT ?= hd
SAMPLE_CELLS = dfxtp_1
SAMPLE_CORNERS = tt_025C_1v80 ss_n55C_1v60
FAULT_CORNER = tt_025C_1v80
FAULT_ARC = setup_D_rise
TM = $(PYTHON) -m twin_margin.cli

cells = $(foreach cell,$(SAMPLE_CELLS),--cell $(cell))
corners = $(foreach corner,$(1),--corner $(corner))

.PHONY: sample characterise libraries validate sample-copy fault-search report test clean

sample: characterise
	$(MAKE) libraries

characterise:
	$(TM) characterise --kit $(KIT) $(cells) $(call corners,$(SAMPLE_CORNERS)) --jobs $(JOBS)

libraries:
	$(TM) liberty --kit $(KIT) $(cells) $(call corners,$(SAMPLE_CORNERS)) --made-by "make sample"
	$(TM) merge --kit $(KIT) $(call corners,$(SAMPLE_CORNERS)) --made-by "make sample"

validate:
	$(TM) validate --kit $(KIT) $(cells) $(call corners,$(SAMPLE_CORNERS))

validate-fault:
	$(TM) validate --kit $(KIT) $(cells) $(call corners,$(FAULT_CORNER))

# the search fault remakes one table at one corner, then only what the pushout check reads
fault-search:
	$(TM) characterise --kit $(KIT) $(cells) $(call corners,$(FAULT_CORNER)) --arc $(FAULT_ARC) --jobs $(JOBS)
	$(TM) liberty --kit $(KIT) $(cells) $(call corners,$(FAULT_CORNER)) --made-by "make sample"
	$(TM) merge --kit $(KIT) $(call corners,$(FAULT_CORNER)) --made-by "make sample"

# the latch fault remakes only the clock-to-Q table of dfxtp_1 at tt, then its library
.PHONY: fault-latch
fault-latch:
	$(TM) characterise --kit $(KIT) --cell dfxtp_1 --corner tt_025C_1v80 --arc delay_Q --jobs $(JOBS) --no-cache
	$(TM) liberty --kit $(KIT) --cell dfxtp_1 --corner tt_025C_1v80 --made-by "make fault-latch"
	$(TM) merge --kit $(KIT) --corner tt_025C_1v80 --made-by "make fault-latch"

sample-copy:
	mkdir -p lib/sample
	cp $(foreach corner,$(SAMPLE_CORNERS),build/lib/sky130_fd_sc_$(KIT)__$(corner).lib) lib/sample/

report:
	$(PYTHON) -m twin_margin.report --kit $(KIT) $(call corners,$(SAMPLE_CORNERS))

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/results build/lib build/run build/validate
