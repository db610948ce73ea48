# Line bias settled in 8 ns

With XMf fed from a 0.7 MOhm resistor to vdd and XMs and its copies at 40 um each, a 50 mV step on vctrl took about 8 ns to reach 90% of its new Ib (tt, 0.6 V), and the small-signal Ib/vctrl fell 3 dB at about 15 MHz. That is inside the loop's own bandwidth of 8 to 40 MHz. Node x carries the gates of XMs and both copies (about 1 pF), and XMf at 0.8 uA has too little gm to move it quickly.

A larger current from the resistor made things worse, since that current then rises as x falls and takes its share away from XMs, which halved the slope. XMf is now fed by a PMOS current source (XMr, XMi) that holds about 1 uA whatever x does, and XMs and its copies are 20 um wide. The 3 dB point moved to about 40 MHz at 7 uA and is higher at the lock currents. The price is 0.1 V less headroom across XMf at ss and 1.3 V, where it still stays linear.
