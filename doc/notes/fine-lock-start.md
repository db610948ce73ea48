# The fine bench can't start the line at its fitted lock point

To shorten the fine bench's lock, we preset vctrl to the fitted lock point (the fit's vctrl for a line of
exactly T in the calibrated band) instead of 100 ps short of it. In a 100 ns piece of the walk at tt
(build/fine/s6/cmpklu, schematic, vctrl preset to 0.930) the line sat 3.5 ps long before enable, which
shows the fit is good. At enable, though, vctrl fell by 44 mV in one cycle, the loop error jumped to +147
ps, and it was still ringing at -29 ps 30 cycles after enable. That is worse than the 100 ps short start,
which pulled in smoothly.

The cause is the PFD's start flop. UP is held in reset until the first fb edge after enable, so that every
fb edge pairs with the next ref edge. A line that starts even slightly long puts each fb edge just after
its own ref edge, and the first fb edge is then paired with the ref edge one period later. A 24 ns run
saving up and dn (build/fine/s6/diagA) shows a first DN pulse of 1775 ps, followed by normal pulses of
about 230 ps. Moving enable half a period later (build/fine/s6/diagB) gives the same 1774 ps pulse,
because the PFD takes enable on an fb fall in either case.

The bench therefore keeps the 100 ps short start, which the PFD's clock delays are sized for at ss, and
shortens the lock by reading the first code about 46 cycles after enable instead of 61. It checks the lock
in the run. Every loop cycle from enable to the end of the first read window is tested, and the run fails
unless the error has stayed within 8 ps of its mean over that window since before the read began. The
cycle count is printed as lock_settle_cycles (30 at tt and 45 at ss in build/fine/s6_tt and
build/fine/s6_ss). A start nearer the lock point would need the PFD to pair the first edges by their
order, which the circuit does not do today.
