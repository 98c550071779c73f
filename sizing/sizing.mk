# CSA sizing sweeps, one ngspice run per sweep and corner, and their report

SIZING_SWEEPS := npn fold moscap
SIZING_CSA_SWEEPS := rest knee load servo mim decay startup
SIZING_SECTIONS := $(SIZING_SWEEPS) rest knee load mim servo startup decay startrun timing devices
SIZING_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
SIZING_COMMON := sizing/sizing.tcl sizing/run.tcl benches/runs.tcl primitives/lib/params.tcl signoff/frontend.limits.toml
SIZING_SETS := primitives/pmos_mirror.sets primitives/cc_pair.sets primitives/nmos_mirror.sets primitives/moscap_array.sets
SIZING_CSA := sizing/circuit.tcl build/frontend/frontend.spice
sizing_corners = $(if $(filter knee,$(1)),ss_hot ff_hot,$(if $(filter load,$(1)),tt ss_hot,$(if $(filter decay timing,$(1)),tt,$(SIZING_CORNERS))))
SIZING_RUNS := $(foreach sweep,$(SIZING_SWEEPS) $(SIZING_CSA_SWEEPS),$(foreach corner,$(call sizing_corners,$(sweep)),build/sizing/$(sweep)/$(corner)/done))

.PHONY: sizing
sizing: $(SIZING_RUNS) build/sizing/timing/tt/done build/startup/startup.txt
	$(TCLSH) sizing/report.tcl sizing/csa.md build/sizing "sources at commit $$(git describe --always --dirty)" $(SIZING_SECTIONS)

define sizing_rule
build/sizing/$(1)/%/done: sizing/$(1).tcl $(SIZING_COMMON) $(SIZING_SETS) $(2)
	$(TCLSH) sizing/run.tcl $(1) $$* build/sizing/$(1)/$$*
endef
$(foreach sweep,$(SIZING_SWEEPS),$(eval $(call sizing_rule,$(sweep))))
$(foreach sweep,$(filter-out load servo startup,$(SIZING_CSA_SWEEPS)),$(eval $(call sizing_rule,$(sweep),$(SIZING_CSA))))
# the open copies of sweep load are held at sweep rest's operating point, and sweep servo starts
# from it
$(eval $(call sizing_rule,servo,$(SIZING_CSA) sizing/rest.tcl build/sizing/rest/%/done))
$(eval $(call sizing_rule,startup,$(SIZING_CSA) sizing/servo.tcl))
$(eval $(call sizing_rule,load,$(SIZING_CSA) sizing/rest.tcl checks/well_junction.tcl checks/ringcheck.tcl build/sizing/rest/%/done))

# timed alone: it waits for every other sizing run and the start-up run, so none of ours shares the
# machine with it
build/sizing/timing/tt/done: sizing/timing.tcl $(SIZING_COMMON) $(SIZING_CSA) | $(SIZING_RUNS) build/startup/startup.txt
	$(TCLSH) sizing/run.tcl timing tt build/sizing/timing/tt

# the start-up run's table for section startrun. A run that misses a limit still writes it, and
# the report shows the verdicts, so its exit status is not taken here.
build/startup/startup.txt: build/frontend/frontend.spice benches/startup.sp checks/startup.tcl benches/runs.tcl
	-$(TCLSH) checks/startup.tcl build/frontend/frontend.spice build/startup
	test -s $@
