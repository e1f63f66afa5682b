.PHONY: ctrl
ctrl:
