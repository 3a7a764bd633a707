# ---------------------------------------------------------------------------
# flow.mk    Sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
.PHONY: flow

flow:
	bash flow/run_flow.sh
