# Trim logic through OpenROAD-flow-scripts on ihp-sg13g2

FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_STAMP := $(FLOW_WORK)/flow.stamp

.PHONY: flow flow-reports

flow: flow-reports
	$(PYTHON) -m sutmix.flow $(FLOW_WORK)

flow-reports: $(FLOW_STAMP)

# ORFS itself tracks only the RTL, so a change to any flow file must start a
# clean run from synthesis. The flow runs in a make of its own without our flags
# and PYTHONPATH, and its output goes to flow.log because the bench reads its
# figures from stdout.
$(FLOW_STAMP): rtl/sutmix_trim.sv $(wildcard flow/*)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u PYTHONPATH \
		make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk >flow.log 2>&1 \
		|| { tail -n 40 flow.log >&2; echo "flow: failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	touch $@
