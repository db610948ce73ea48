# The clock-gap run was not locked when the pause began

The loop_gap bench first started the line at the lock point from the line fit, enabled the pump after
16 ns and paused clk_in ten cycles later. At tt the fit left the line about 7 ps long at enable. The PFD
then paired each feedback edge with the reference edge one period later, the error ran to +130 ps and
beyond, and vctrl was already falling through 0.57 V when the pause began (restarted = 0, with the error
before the pause at +151 ps).

Starting 20 ps short did not help. The first pump pulse pulled vctrl down by 54 mV in one cycle, as a DN
pulse of most of a period would, and the line was 130 ps long before the pause. The PFD's start release is
sized for a 100 ps lead (pfd-start-release.md), and a reference edge only 20 ps behind the first feedback
edge probably comes before UP is released. The PFD outputs were not saved in this run.

Every start must be short by about 0.1 ns, so loop_gap now starts 0.1 ns short like the loop bench and
pauses clk_in 44 cycles after enable, past the slowest settling that the loop bench shows (40 cycles at ss,
where the error overshoots past 40 ps first). The bench prints locked_before_gap, and restarted is 0 unless the
error was within 40 ps for the last four cycles before the pause. In the reruns at tt and ss the loop was
locked before the pause (error -8.5 ps and +34.2 ps) and both clocks ran on after it (restarted = 1).
