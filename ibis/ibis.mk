# ==============================================================================
# ibis.mk  IBIS model of the slice from the ibis bench
# ==============================================================================

IBIS_JOBS ?= 3

.PHONY: ibis

# Simulates tt, ss and ff, IBIS_JOBS at once, and writes ibis/gisdq.ibs
ibis: venv
	$(PYTHON) scripts/write_ibis.py --jobs $(IBIS_JOBS)
