# Trim search targets

.PHONY: rtl

# run the trim search in Icarus Verilog and XSPICE against its reference
rtl: | $(STAMP)
	$(PYTHON) -m pytest -q -s tests/test_trimsearch.py
