* loop_filter, behavioural stand-in for bring-up
.subckt loop_filter vctrl half_rate vss
Cf vctrl vss 0.36p
Rhalf half_rate vss 1meg
.ends loop_filter
