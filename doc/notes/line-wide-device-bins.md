# Wide single-finger devices fall outside the model bins

A single pfet_01v8 of W = 30 um showed a threshold of about 1.0 V and far too little current. The kit's models are binned by finger width, and a 30 um finger lies outside every bin. Wide devices in line_bias are now written as several fingers of at most 8 um with m on the kit device (for example w=5 l=1 m=8).
