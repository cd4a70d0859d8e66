MODEL_PARAMETERS ?= tests/cases/model_parameters_nominal.txt
SPECTRUM_SAMPLES ?= 16384
HISTOGRAM_SAMPLES ?= 131072

.PHONY: model-spectrum model-histogram

# long records of the model, outside CI; each writes its page into doc/, failures too
model-spectrum:
	$(PYTHON) scripts/model_report.py spectrum --parameters $(MODEL_PARAMETERS) \
		--folder build/model/spectrum --samples $(SPECTRUM_SAMPLES)

model-histogram:
	$(PYTHON) scripts/model_report.py histogram --parameters $(MODEL_PARAMETERS) \
		--folder build/model/histogram --samples $(HISTOGRAM_SAMPLES)
