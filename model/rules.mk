# records too long for CI, on the real-number model with the typical parameters
MODEL_PARAMS ?= model/typical.params
MODEL_SOURCES := benches/model_records.sv model/buslinesink_model.sv rtl/bls_sequencer.sv

build/model/records.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

build/model/%.txt: build/model/records.vvp $(MODEL_PARAMS) FORCE
	vvp -n $< +model_params=$(MODEL_PARAMS) +record=$* +out=$@ | tee build/model/$*.log
	grep -q 'model_records: done' build/model/$*.log

model-sweep: build/model/sweep.txt
model-hold: build/model/hold.txt

# parameters of the typical corner, from the model bench's own block run
model-params: signoff-path
	signoff sim signoff/buslinesink.toml model --corner typical --samples 0 --out build/model/run
	sed '1s|.*|# fitted by benches/model_fit.py in the model bench at the typical corner (make model-params)|' \
	    build/model/run/spec/model/typical/model.params > model/typical.params

.PHONY: model-sweep model-hold model-params
