PYTHON ?= python3
JOBS ?= 2
KIT ?= hd
TM = $(PYTHON) -m twin_margin.cli
# the build folder of the commands, which TWIN_MARGIN_BUILD moves
BUILD = $(or $(TWIN_MARGIN_BUILD),build)

# the CI sample of each kit
SAMPLE_CELLS_hd = dfxtp_1
SAMPLE_CORNERS_hd = tt_025C_1v80 ss_n55C_1v60
SAMPLE_CELLS_hdll = dfrtp_4
SAMPLE_CORNERS_hdll = tt_025C_1v80
SAMPLE_CELLS = $(SAMPLE_CELLS_$(KIT))
SAMPLE_CORNERS = $(SAMPLE_CORNERS_$(KIT))

# the release, committed in lib/ and signed off without rebuilding
RELEASE_CELLS_hd = dfxtp_1 dfrtp_4 dfstp_2 sdfrtp_1 dfrtn_1
RELEASE_CELLS_hdll = dfrtp_4 dfstp_2 sdfrtp_1
RELEASE_CORNERS = tt_025C_1v80 ss_n55C_1v60 ss_150C_1v60
RELEASE_KITS = hd hdll
# cells not yet built at a corner, each on signoff/pending by its full key
UNBUILT_hd_ss_150C_1v60 = sdfrtp_1 dfrtn_1
UNBUILT_hdll_ss_150C_1v60 = sdfrtp_1
cells_at = $(filter-out $(UNBUILT_$(KIT)_$(1)),$(RELEASE_CELLS_$(KIT)))
# the cells that every corner holds, and the others a corner at a time
COMMON_CELLS = $(foreach cell,$(RELEASE_CELLS_$(KIT)),$(if $(strip $(foreach corner,$(RELEASE_CORNERS),$(filter $(cell),$(UNBUILT_$(KIT)_$(corner))))),,$(cell)))
OTHER_CELLS = $(filter-out $(COMMON_CELLS),$(RELEASE_CELLS_$(KIT)))
COMMIT = $(shell $(PYTHON) -c 'import twin_margin; print(twin_margin.provenance())')

# refined axes and offsets of the release, from which the sample is searched again
SEEDS = lib/seeds

# the shipped-corner study: the kits' own corners next to the targets, in a build folder of
# each model set, with constraints at the written fraction and at the kit's own
STUDY_CORNERS_hd = ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95 tt_100C_1v80 tt_025C_1v80
STUDY_CORNERS_hdll = ss_n40C_1v44 ff_100C_1v95 tt_025C_1v80
STUDY_CORNERS = $(STUDY_CORNERS_$(KIT))
MODELS ?= combined
# the finest constraint step that a step study accepted, because these corners have none
STUDY_STEP = 25
STUDY_BUILD = build/study/$(MODELS)
STUDY = TWIN_MARGIN_BUILD=$(STUDY_BUILD) TWIN_MARGIN_CACHE=build/cache $(TM)

FAULT_CORNER = tt_025C_1v80
FAULT_ARC = setup_D_rise

cells = $(foreach cell,$(1),--cell $(cell))
corners = $(foreach corner,$(1),--corner $(corner))

.PHONY: sample characterise libraries fragments merged validate validate-fault unseen sample-copy fault-search \
	fault-latch fault-scan fault-edge report libs release-kit release-corner release-checks test clean study study-characterise study-libraries plain

sample: characterise
	$(MAKE) libraries

characterise:
	$(TM) characterise --kit $(KIT) $(call cells,$(SAMPLE_CELLS)) $(call corners,$(SAMPLE_CORNERS)) --jobs $(JOBS) --seeds $(SEEDS)

# merge runs after a failed liberty step too, so that the later checks read the library
libraries:
	$(MAKE) -k fragments merged

fragments:
	$(TM) liberty --kit $(KIT) $(call cells,$(SAMPLE_CELLS)) $(call corners,$(SAMPLE_CORNERS)) --made-by "make sample at commit $(COMMIT)"

merged:
	$(TM) merge --kit $(KIT) $(call cells,$(SAMPLE_CELLS)) $(call corners,$(SAMPLE_CORNERS)) --made-by "make sample at commit $(COMMIT)"

validate:
	$(TM) validate --kit $(KIT) $(call cells,$(SAMPLE_CELLS)) $(call corners,$(SAMPLE_CORNERS)) --jobs $(JOBS)

validate-fault:
	$(TM) validate --kit $(KIT) $(call cells,$(SAMPLE_CELLS)) $(call corners,$(FAULT_CORNER)) --arc $(FAULT_ARC) --jobs $(JOBS)

unseen:
	$(TM) unseen --kit $(KIT) $(call cells,$(SAMPLE_CELLS)) $(call corners,$(SAMPLE_CORNERS)) --jobs $(JOBS)

# the search fault remakes one table at one corner, then only what the pushout check reads
fault-search:
	$(TM) characterise --kit $(KIT) $(call cells,$(SAMPLE_CELLS)) $(call corners,$(FAULT_CORNER)) --arc $(FAULT_ARC) --jobs $(JOBS)
	$(TM) liberty --kit $(KIT) $(call cells,$(SAMPLE_CELLS)) $(call corners,$(FAULT_CORNER)) --made-by "make sample"
	$(TM) merge --kit $(KIT) $(call cells,$(SAMPLE_CELLS)) $(call corners,$(FAULT_CORNER)) --made-by "make sample"

# the latch fault remakes only the clock-to-Q table of dfxtp_1 at tt, then its library
fault-latch:
	$(TM) characterise --kit hd --cell dfxtp_1 --corner tt_025C_1v80 --arc delay_Q --jobs $(JOBS) --no-cache
	$(TM) liberty --kit hd --cell dfxtp_1 --corner tt_025C_1v80 --made-by "make fault-latch"
	$(TM) merge --kit hd --cell dfxtp_1 --corner tt_025C_1v80 --made-by "make fault-latch"

# the side-state and edge faults search one point of one arc of a new cell at tt, where a
# wrong state or edge leaves Q without the transition that the search needs
FAULT_POINT = 0.01:0.01
FAULT = TWIN_MARGIN_BUILD=build/fault $(TM)

fault-scan:
	$(FAULT) characterise --kit hd --cell sdfrtp_1 --corner tt_025C_1v80 --arc setup_SCD_rise --points $(FAULT_POINT) --jobs 1

fault-edge:
	$(FAULT) characterise --kit hd --cell dfrtn_1 --corner tt_025C_1v80 --arc setup_D_rise --points $(FAULT_POINT) --jobs 1

sample-copy:
	mkdir -p lib/sample
	cp $(foreach corner,$(SAMPLE_CORNERS),$(BUILD)/lib/sky130_fd_sc_$(KIT)__$(corner).lib) lib/sample/

# the sample's reports go to build/reports, so that only release-kit writes reports/
report:
	$(PYTHON) -m twin_margin.report --kit $(KIT) $(call corners,$(SAMPLE_CORNERS))

libs:
	for kit in $(RELEASE_KITS); do $(MAKE) release-kit KIT=$$kit || exit 1; done

release-kit:
	$(TM) characterise --kit $(KIT) $(call cells,$(COMMON_CELLS)) $(call corners,$(RELEASE_CORNERS)) --jobs $(JOBS) --refine --seeds $(SEEDS)
	$(foreach corner,$(RELEASE_CORNERS),$(if $(filter-out $(COMMON_CELLS),$(call cells_at,$(corner))),\
		$(TM) characterise --kit $(KIT) $(call cells,$(filter-out $(COMMON_CELLS),$(call cells_at,$(corner)))) --corner $(corner) \
			--jobs $(JOBS) --refine --seeds $(SEEDS) &&)) true
	$(foreach corner,$(RELEASE_CORNERS),$(MAKE) release-corner CORNER=$(corner) &&) true
	$(PYTHON) -m twin_margin.report --kit $(KIT) $(call corners,$(RELEASE_CORNERS)) --out-dir reports/$(KIT)
	$(foreach corner,$(RELEASE_CORNERS),$(MAKE) release-checks CORNER=$(corner) &&) true

# the library, seeds, unseen points and pushout figures of one corner, of the cells built there;
# the unseen check judges the tables that pending rows withhold from their result files too, and
# records in the seeds where each table missed, so that the next refining run splits those cells
release-corner:
	$(TM) liberty --kit $(KIT) $(call cells,$(call cells_at,$(CORNER))) --corner $(CORNER) --made-by "make libs at commit $(COMMIT)"
	$(TM) merge --kit $(KIT) $(call cells,$(call cells_at,$(CORNER))) --corner $(CORNER) --made-by "make libs at commit $(COMMIT)" --out-dir lib
	$(TM) seeds --kit $(KIT) $(call cells,$(call cells_at,$(CORNER))) --corner $(CORNER) --made-by "make libs at commit $(COMMIT)" --out-dir $(SEEDS)

release-checks:
	$(TM) unseen --kit $(KIT) $(call cells,$(call cells_at,$(CORNER))) --corner $(CORNER) --jobs $(JOBS) \
		--library lib/sky130_fd_sc_$(KIT)__CORNER.lib --report reports/$(KIT)/CORNER.unseen.md --seeds $(SEEDS)
	$(TM) validate --kit $(KIT) $(call cells,$(call cells_at,$(CORNER))) --corner $(CORNER) --jobs $(JOBS) \
		--library lib/sky130_fd_sc_$(KIT)__CORNER.lib --report reports/$(KIT)/CORNER.pushout.md

test:
	$(PYTHON) -m pytest -q -n 2 tests

# an arc that fails in the study is left out of its library and named in the library's comment,
# so the study goes on past it
study-characterise:
	-$(STUDY) characterise --kit $(KIT) $(call cells,$(RELEASE_CELLS_$(KIT))) $(call corners,$(STUDY_CORNERS)) \
		--models $(MODELS) --kit-criterion --constraint-step $(STUDY_STEP) --jobs $(JOBS)

# a library of each criterion, judged against the kit by signoff's reference check alone; a corner
# that misses the bound is a finding of the study, so signoff's exit status is not taken, and
# the comparison step (kitcompare) fails when a table of signoff is missing
study-libraries:
	-for criterion in written kit; do \
		$(STUDY) liberty --kit $(KIT) $(call cells,$(RELEASE_CELLS_$(KIT))) $(call corners,$(STUDY_CORNERS)) \
			--criterion $$criterion --made-by "make study at commit $(COMMIT)"; \
		$(STUDY) merge --kit $(KIT) $(call cells,$(RELEASE_CELLS_$(KIT))) $(call corners,$(STUDY_CORNERS)) \
			--criterion $$criterion --made-by "make study at commit $(COMMIT)"; \
	done
	-signoff run signoff/study_$(KIT).toml --only reference -D models=$(MODELS) -D criterion=written \
		-D libdir=$(STUDY_BUILD)/lib
	-signoff run signoff/study_$(KIT).toml --only reference -D models=$(MODELS) -D criterion=kit \
		-D libdir=$(STUDY_BUILD)/lib/kit-criterion

# dfxtp_1 of hd from the kit SPICE, a study of what the wiring costs
PLAIN = TWIN_MARGIN_BUILD=build/study/plain TWIN_MARGIN_CACHE=build/cache $(TM)

plain:
	$(PLAIN) characterise --kit hd --cell dfxtp_1 --corner tt_025C_1v80 --netlist plain --kit-criterion --jobs $(JOBS)
	$(PLAIN) liberty --kit hd --cell dfxtp_1 --corner tt_025C_1v80 --made-by "make plain at commit $(COMMIT)"
	$(PLAIN) merge --kit hd --cell dfxtp_1 --corner tt_025C_1v80 --made-by "make plain at commit $(COMMIT)"
	-signoff run signoff/study_plain.toml --only liberty,reference,arcs

study:
	for kit in $(RELEASE_KITS); do for models in combined discrete; do \
		$(MAKE) study-characterise study-libraries KIT=$$kit MODELS=$$models || exit 1; done; done

clean:
	rm -rf $(BUILD)/results $(BUILD)/lib $(BUILD)/run $(BUILD)/validate
