PYTHON ?= python3
CONFIG := signoff/driqo.toml

.DEFAULT_GOAL := test

include rtl/logic.mk

.PHONY: test signoff lock-full swaps plots pending

test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# whole transistor deck settling from its preset for 2 us, about 8 CPU hours at tt (14.3 CPU s a ns)
lock-full: logic
	signoff sim $(CONFIG) loop_full --corner tt

# the settling run with one stand-in replaced at a time
swaps: logic
	signoff sim $(CONFIG) loop_swaps --corner tt

# the lock plot reads the settling run of the last sign-off run at tt
LOCK_TRACE ?= build/signoff/driqo/spec/loop/tt/settle_trace.json

plots:
	$(PYTHON) benches/qvco_plot.py
	$(PYTHON) benches/loop/plot_lock.py $(LOCK_TRACE) doc/plots/lock_transient.png \
	    "settling run at tt, 5240 MHz, oscillator and dividers fitted on transistors"
