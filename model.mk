# ----------------------------------------------------------------------------
# model.mk  tone and fit tests, model runs outside CI
# ----------------------------------------------------------------------------
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: model-test

# numpy's thread pool would otherwise take every core for these small fits
model-test:
	OPENBLAS_NUM_THREADS=1 $(PYTHON_EXE) -m pytest -p no:cacheprovider -q \
	    tests/test_tones.py tests/test_fit.py
