.PHONY: flow

# OPENROAD FLOW
flow:
	flow/run.sh
