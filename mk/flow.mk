.PHONY: flow
