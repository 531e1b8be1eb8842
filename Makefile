PYTHON ?= python3
JOBS ?= 2
KIT ?= hd
SAMPLE_CELLS = dfxtp_1
SAMPLE_CORNERS = tt_025C_1v80 ss_n55C_1v60
TM = $(PYTHON) -m twin_margin.cli

cells = $(foreach cell,$(SAMPLE_CELLS),--cell $(cell))
corners = $(foreach corner,$(SAMPLE_CORNERS),--corner $(corner))

.PHONY: sample characterise liberty merge validate sample-copy test clean

sample: merge

characterise:
	$(TM) characterise --kit $(KIT) $(cells) $(corners) --jobs $(JOBS)

liberty: characterise
	$(TM) liberty --kit $(KIT) $(cells) $(corners) --made-by "make sample"

merge: liberty
	$(TM) merge --kit $(KIT) $(corners)

validate:
	$(TM) validate --kit $(KIT) $(cells) $(corners)

sample-copy:
	mkdir -p lib/sample
	cp $(foreach corner,$(SAMPLE_CORNERS),build/lib/sky130_fd_sc_$(KIT)__$(corner).lib) lib/sample/

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/results build/lib build/run build/validate
