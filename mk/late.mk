# Late-decision records at the corners that CI does not run

SIGNOFF ?= signoff
LATE_RECORDS := build/late
LATE_CORNERS ?= ss_cold ss_hot ff_hot

.PHONY: late-records
# The corners run one after another, because each run has two ngspice processes of
# its own. A run that fails is written down with its exit status, and the target
# then fails.
late-records: cells layout
	@rm -rf $(LATE_RECORDS)
	@mkdir -p $(LATE_RECORDS)
	@status=0; \
	for corner in $(LATE_CORNERS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) sim signoff/pixel_adc.toml late_decision --corner $$corner --out $(LATE_RECORDS)/$$corner \
	    > $(LATE_RECORDS)/$$corner.log 2>&1 \
	    || { echo "signoff sim at $$corner exited $$?" >> $(LATE_RECORDS)/$$corner.log; status=1; }; \
	  echo "wall time: $$(( $$(date +%s) - start )) s" >> $(LATE_RECORDS)/$$corner.log; \
	done; \
	{ for corner in $(LATE_CORNERS); do \
	    echo "== $$corner"; cat $(LATE_RECORDS)/$$corner.log; \
	    for log in $(LATE_RECORDS)/$$corner/spec/late_decision/*/points_*/run.log; do \
	      echo "-- $$log"; grep -E '^(side|Error)' $$log || echo "no side lines"; \
	    done; \
	    echo; \
	  done; } > $(LATE_RECORDS)/late_records.txt; \
	echo "wrote $(LATE_RECORDS)/late_records.txt"; \
	exit $$status
