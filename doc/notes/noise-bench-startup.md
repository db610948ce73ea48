# Noise bench: kicks started before the held path had settled

The first complete kick run (build/noise/ss1) began its kicks after 8 flights and took its first baselines
from flights 5 to 7. The held circuit was still settling then. In the odd-code run of ss1, tap4c moved from
1157 ps to 1195 ps after its clk_in edge over the first 12 flights, and clk_fine, counted from the same
edge, moved by about 170 ps over the first 14. The quiet flights then sat on a drift rather than a
baseline. The scatter of each quiet flight against the line through its neighbours was 10.7 ps, the
tap4a readings of the first 20 flights reached -183 ps/fC, and the reference kicks read at tap 8 came to
0.54 of their reading at tap 2 where about 1 was expected.

The kick runs now wait 20 flights and take their first baselines from flights 17 to 19. The lock search
still reads the mean of flights 5 to 8 of its 9-cycle runs, which leaves the held line a few ps off lock
(held_line_error_ps 5.6 in ss1). That moves no sensitivity by a measurable amount, so the search was left
short to save its four runs.
