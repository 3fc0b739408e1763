# Window of the trim plot

The first `make plots` after the trim testbench moved the release of rst_n from 50 to 10 µs drew doc/plots/trim.png with its old window of 40 to 90 µs, so it showed only the last 10 µs of a run that now ends at 50 µs, a flat line after trim_done (the plots of `make plots` at commit 2988373, committed as 6036a51). tools/plots.py now draws from 8 µs to the end of the run, read from the waveform file, and the plots of commit 060d3ee show the whole search.
