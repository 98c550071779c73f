# PAMPA primitive library and front-end channel

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK

TCLSH ?= tclsh
BUILD := build/primitives
SETS := a b c
FAMILIES := nmos_mirror pmos_mirror sub_ring nwell_ring cc_pair npn_pair switch moscap_array rppd_string cmim_array
CELLS := $(foreach family,$(FAMILIES),$(foreach set,$(SETS),$(family)_$(set)))
# the channel's own sets, named by their role in the families' .sets files
CHANNEL_SETS = $(shell awk '$$1 ~ /^csa_/ {print $$1}' primitives/$(1).sets)
CHANNEL_CELLS := $(foreach family,$(FAMILIES),$(foreach set,$(call CHANNEL_SETS,$(family)),$(family)_$(set)))
RINGS := $(foreach family,sub_ring nwell_ring,$(foreach set,$(SETS),$(family)_$(set)))
LIBRARY := $(wildcard primitives/lib/*.tcl primitives/lib/*.py) primitives/build.tcl

.PHONY: all primitives channel-cells schematic unit klvs ringnet ringcheck signoff startup test clean

all: primitives schematic

primitives: $(CELLS:%=$(BUILD)/%.gds)

channel-cells: $(CHANNEL_CELLS:%=$(BUILD)/%.gds)

SCHEMATIC_SOURCES := frontend/csa.spice frontend/frontend.spice
build/frontend/frontend.spice: $(SCHEMATIC_SOURCES) frontend/schematic.tcl $(CHANNEL_CELLS:%=$(BUILD)/%.gds)
	$(TCLSH) frontend/schematic.tcl $@ $(BUILD) $(SCHEMATIC_SOURCES)

schematic: build/frontend/frontend.spice

include sizing/sizing.mk

# the 1 to 16 pC points again with the array units at rfmode 1, at tt and ss_hot
.PHONY: nqs
# A rerun that misses only its rail margins is open while signoff/pending holds unbuilt:study-nqs.
nqs: build/frontend/frontend.spice benches/charge.sp
	mkdir -p build
	-$(TCLSH) checks/nqs_rerun.tcl build/frontend/frontend.spice benches/charge.sp build/nqs > build/nqs.log 2>&1
	cat build/nqs.log
	$(TCLSH) checks/nqs_gate.tcl signoff/pending build/nqs.log

# the CSA's start-up after POR and after RST held for 100 us, from the integrator's capacitor
# and the array wells at VSS, at the five corners
startup: build/frontend/frontend.spice benches/startup.sp
	$(TCLSH) checks/startup.tcl build/frontend/frontend.spice build/startup

# the charge bench again with the array wells' junction to substrate, at the five corners
.PHONY: well-junction
well-junction: build/frontend/frontend.spice benches/charge.sp
	$(TCLSH) checks/well_junction.tcl build/frontend/frontend.spice benches/charge.sp build/well_junction

define family_rule
$(BUILD)/$(1)_%.gds: primitives/$(1).tcl primitives/$(1).sets $(LIBRARY)
	$(TCLSH) primitives/build.tcl $(1) $$* $(BUILD)
endef
$(foreach family,$(FAMILIES),$(eval $(call family_rule,$(family))))

unit: primitives schematic
	$(TCLSH) tests/all.tcl

# each verdict is judged against signoff/pending afterwards, so a failing cell does not stop make
build/klvs/%/verdict: $(BUILD)/%.gds
	mkdir -p $(@D)
	-$(TCLSH) checks/klvs.tcl $* $(BUILD)/$*.gds $(BUILD)/$*.spice $(@D) > $@.new 2>&1
	tail -n 1 $@.new > $@

klvs: $(CELLS:%=build/klvs/%/verdict) $(CHANNEL_CELLS:%=build/klvs/%/verdict)
	$(TCLSH) checks/klvs_pending.tcl signoff/pending build/klvs $(CELLS) $(CHANNEL_CELLS)

ringnet: primitives
	$(TCLSH) checks/ringnet.tcl $(BUILD) build/ringnet $(RINGS)

# every cell of every family with taps, all verdicts printed before the status; a family without
# its ring list fails here rather than going unchecked. The stand-alone rings are checked around
# their own inner area.
# no diffusion to guard
RING_FAMILIES := $(filter-out cmim_array,$(FAMILIES))
ringcheck: primitives channel-cells
	@status=0; \
	for family in $(RING_FAMILIES); do \
	    for set in $(SETS) $$(awk '$$1 ~ /^csa_/ {print $$1}' primitives/$$family.sets); do \
	        $(TCLSH) checks/ringcheck.tcl $(BUILD)/$${family}_$$set.mag primitives/$$family.rings $$set || status=1; \
	    done; \
	done; \
	exit $$status

signoff: primitives channel-cells
	signoff run signoff/primitives.toml

.PHONY: signoff-frontend
signoff-frontend: schematic
	signoff run signoff/frontend.toml

# stages in order, each timed, stopping at the first that fails
STAGES := unit klvs ringnet ringcheck signoff signoff-frontend nqs well-junction
test: primitives schematic
	@for stage in $(STAGES); do \
	    start=$$(date +%s); \
	    echo "== stage $$stage"; \
	    if ! $(MAKE) --no-print-directory $$stage; then \
	        echo "== stage $$stage: FAILED after $$(( $$(date +%s) - start )) s"; \
	        exit 1; \
	    fi; \
	    echo "== stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build

# a bench's logs at the five corners, one after another because signoff empties one run folder a bench
REPORT_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
define corner_logs
rm -rf build/$(1)_report
mkdir -p build/$(1)_report
for corner in $(REPORT_CORNERS); do \
    signoff sim signoff/primitives.toml $(1) --corner $$corner > build/$(1)_report/$$corner.out || exit 1; \
    cp build/signoff/primitives.sim.$(1)/spec/$(1)/$$corner/run.log build/$(1)_report/$$corner.log || exit 1; \
done
endef
REPORT_LOGS = $(foreach corner,$(REPORT_CORNERS),$(corner) build/$(1)_report/$(corner).log)

.PHONY: switch-report moscap-report
switch-report: $(SETS:%=$(BUILD)/switch_%.gds)
	$(call corner_logs,switch)
	$(TCLSH) benches/switch_report.tcl doc/switch_report.md primitives/switch.sets \
	    "sources at commit $$(git describe --always --dirty)" $(call REPORT_LOGS,switch)

# the gate step with both models at tt and ss_hot runs inside the report script
moscap-report: $(SETS:%=$(BUILD)/moscap_array_%.gds)
	$(call corner_logs,moscap)
	$(TCLSH) benches/moscap_report.tcl doc/moscap_report.md primitives/moscap_array.sets build/moscap_report \
	    "sources at commit $$(git describe --always --dirty)" $(call REPORT_LOGS,moscap)

# corner crossings that CI does not run, for doc/crossings.md: sf and fs, and the passives and the
# HBT against the transistors
CROSSING_CORNERS := sf_hot,sf_cold,fs_hot,fs_cold,ss_bcs_hot,ss_bcs_cold,ff_wcs_cold,ff_wcs_hot
CROSSING_BENCHES := mirror pair npnpair switch cmim rstring moscap
.PHONY: crossings
crossings: primitives
	signoff sim study/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings
