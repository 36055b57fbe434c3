# ---------------------------------------------------------------------------
# plots.mk                       datasheet plots from sign-off run folders
# ---------------------------------------------------------------------------

PLOT_PYTHON  := python3
PLOT_SCRIPTS := doc/plots
PLOT_RUNS    := build/plots
DNL_SAMPLES  := 20

# Run folders that the plots read, searched in order. The default is what
# `signoff run signoff/opastim.toml` leaves.
PLOT_FROM ?= build/signoff/opastim

.PHONY: plots plot-runs plots-fresh

# each PNG from the runs in PLOT_FROM, never from missing data
plots:
	$(PLOT_PYTHON) $(PLOT_SCRIPTS)/channel_pulses.py doc/opastim_channel_pulses.png $(PLOT_FROM)
	$(PLOT_PYTHON) $(PLOT_SCRIPTS)/compliance.py doc/opastim_compliance.png $(PLOT_FROM)
	$(PLOT_PYTHON) $(PLOT_SCRIPTS)/trim_map.py doc/opastim_trim_map.png $(PLOT_FROM)
	$(PLOT_PYTHON) $(PLOT_SCRIPTS)/dac_transfer.py doc/opastim_dac_transfer.png $(PLOT_FROM)
	$(PLOT_PYTHON) $(PLOT_SCRIPTS)/record.py doc/opastim_record.png $(PLOT_FROM)

# Named runs for the plots, outside CI: the channel at typical, compliance
# and trim map nominal at the three corners, the model's DNL at the three
# corners, nominal and with the DNL row's mismatch draws, and the model's
# record of pulses at the three corners.
plot-runs: cosim layout
	signoff sim signoff/opastim.toml channel --corner typical --out $(PLOT_RUNS)/channel
	signoff sim signoff/opastim.toml compliance trim_map --corner typical,slow,fast \
	    --samples 0 -j 2 --out $(PLOT_RUNS)/corners
	signoff sim signoff/opastim.toml dnl --corner typical,slow,fast \
	    --samples $(DNL_SAMPLES) -j 2 --out $(PLOT_RUNS)/model
	signoff sim signoff/opastim.toml record --corner typical,slow,fast \
	    -j 2 --out $(PLOT_RUNS)/record

plots-fresh: plot-runs
	$(MAKE) plots PLOT_FROM="$(PLOT_RUNS)/channel $(PLOT_RUNS)/corners $(PLOT_RUNS)/model $(PLOT_RUNS)/record"
