# ==============================================================================
# flow.mk  logic through the asap7 flow and its layout plot
# ==============================================================================

FLOW_WORK    := build/flow
FLOW_PYTHON  ?= $(PYTHON_EXE)

.PHONY: flow

# Every run starts from synthesis, so the folder is emptied first.
flow:
	@test -n "$(FLOW_PYTHON)" || { echo "PYTHON_EXE is not set; the plot needs a Python with klayout" >&2; exit 2; }
	rm -rf $(FLOW_WORK)
	flow/run_flow.sh $(FLOW_WORK)
	$(FLOW_PYTHON) scripts/plot_layout.py $(FLOW_WORK)
