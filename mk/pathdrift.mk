# Two-path drift near zero input at tt, outside CI, recorded in doc/pathdrift.md.
# Run from the project root, alone (make -f mk/pathdrift.mk pathdrift) or included.

pathdrift_saved_goal := $(.DEFAULT_GOAL)

PATHDRIFT_OUT := build/pathdrift

.PHONY: pathdrift

# signoff exits non-zero on a missed row as well as on a failed run, so the
# target looks for the row's verdict and the six figures instead.
pathdrift:
	rm -rf $(PATHDRIFT_OUT)
	mkdir -p $(PATHDRIFT_OUT)
	sweeps/sim_one.sh sweeps/pathdrift.toml pathdrift tt $(PATHDRIFT_OUT)/pathdrift.tt | tee $(PATHDRIFT_OUT)/sims.log
	grep -E "^row path_lock, (met|missed)" $(PATHDRIFT_OUT)/sims.log
	grep -E "^(drift_[0-9]+_khz|step_khz|lock_error_pct) = " $(PATHDRIFT_OUT)/pathdrift.tt/spec/pathdrift/tt/run.log | tee $(PATHDRIFT_OUT)/figures.txt
	@[ $$(wc -l < $(PATHDRIFT_OUT)/figures.txt) -eq 6 ]

.DEFAULT_GOAL := $(pathdrift_saved_goal)
