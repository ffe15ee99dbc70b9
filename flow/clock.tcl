# the flow's reference-clock step after global routing defines fdiv again
# without its waveform, so the constraints are read once more
source $::env(MASH_SDC)
set_propagated_clock [all_clocks]
