# Model records too long for CI: many drawn converters at one corner, and the stage
# chain's transistor sweep against the model at that corner and at tt

SIGNOFF ?= signoff
MODEL_RECORDS := build/model_records
MODEL_DRAWS ?= 2000
MODEL_CORNER ?= ss_cold

.PHONY: model-records
# Each signoff run gets one core, because the bench runs two ngspice processes itself.
# A run that fails is written down with its exit status, and the target then fails.
model-records: cells layout
	@rm -rf $(MODEL_RECORDS)
	@mkdir -p $(MODEL_RECORDS)
	@status=0; \
	start=$$(date +%s); \
	MODEL_DRAWS=$(MODEL_DRAWS) $(SIGNOFF) sim -j 1 signoff/pixel_adc.toml model --corner $(MODEL_CORNER) --samples 2 \
	  --out $(MODEL_RECORDS)/$(MODEL_CORNER) > $(MODEL_RECORDS)/$(MODEL_CORNER).log 2>&1 \
	  || { echo "signoff sim at $(MODEL_CORNER) exited $$?" >> $(MODEL_RECORDS)/$(MODEL_CORNER).log; status=1; }; \
	middle=$$(date +%s); \
	$(SIGNOFF) sim -j 1 signoff/pixel_adc.toml model --corner tt --samples 0 \
	  --out $(MODEL_RECORDS)/tt > $(MODEL_RECORDS)/tt.log 2>&1 \
	  || { echo "signoff sim at tt exited $$?" >> $(MODEL_RECORDS)/tt.log; status=1; }; \
	end=$$(date +%s); \
	{ echo "model records: $(MODEL_DRAWS) draws at $(MODEL_CORNER) with 2 stage mismatch samples, and the stage chain's DC sweep at $(MODEL_CORNER) and tt"; \
	  echo "wall time: $$((middle - start)) s at $(MODEL_CORNER), $$((end - middle)) s at tt"; \
	  for corner in $(MODEL_CORNER) tt; do \
	    echo; echo "== signoff sim at $$corner"; cat $(MODEL_RECORDS)/$$corner.log; \
	    for run in $(MODEL_RECORDS)/$$corner/spec/model/*/; do \
	      echo; echo "== run $$(basename $$run)"; cat $$run/command.log 2>/dev/null || echo "no command.log"; \
	    done; \
	  done; } > $(MODEL_RECORDS)/model_records.txt; \
	echo "wrote $(MODEL_RECORDS)/model_records.txt"; \
	exit $$status
