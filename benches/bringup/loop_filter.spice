* loop_filter, behavioural stand-in for bring-up
.subckt loop_filter vctrl vss
Cf vctrl vss 0.5p
.ends loop_filter
