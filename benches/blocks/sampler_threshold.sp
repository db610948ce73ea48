* sampler threshold body for characterise(): vlow and vhigh from DC sweeps of vctrl

vdd vdd 0 {vdd}
vctl vctrl 0 0.9
vrest rest 0 0

* tap-like clock: a 40 ps source edge behind 200 Ohm, a ref_buffer-sized inverter and a tap buffer
.subckt sampler_threshold_clock source tap vdd vss
Rsource source in 200
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 tap mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2 tap mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_tap tap vss 7f $ estimated wire load, tap copy c and its route as on taps 1 to 7 in the core
.ends sampler_threshold_clock

* taps and strobe at rest, each through its tap buffer as in the window deck
* The sweeps have a deck of their own. After the window runs, the sweep started from their last state
* and its operating points put the sampler's reference above vdd.
Xclock0 rest tap0 vdd 0 sampler_threshold_clock
Xclock1 rest tap1 vdd 0 sampler_threshold_clock
Xclock2 rest tap2 vdd 0 sampler_threshold_clock
Xclock3 rest tap3 vdd 0 sampler_threshold_clock
Xclock4 rest tap4 vdd 0 sampler_threshold_clock
Xclock5 rest tap5 vdd 0 sampler_threshold_clock
Xclock6 rest tap6 vdd 0 sampler_threshold_clock
Xclock7 rest tap7 vdd 0 sampler_threshold_clock
Xclock8 rest tap8 vdd 0 sampler_threshold_clock
rstrobe rest strobe 1k

Xsampler tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 strobe vctrl
+ pattern0 pattern1 pattern2 pattern3 pattern4 pattern5 pattern6 pattern7 early late vlow vhigh vdd 0 phase_sampler

Cvlow vlow 0 5f
Cvhigh vhigh 0 5f

.csparam sweep_from={sweep_from} sweep_to={sweep_to} coarse_step={coarse_step}

.control
option noinit

* a coarse DC sweep, then three sweeps per output, each five times finer over one step of the sweep
* before on either side of the crossing it found
setplot const
let half = @vdd[dc]/2
let centre = vector(2)
let centre[0] = -1
let centre[1] = -1
let step = coarse_step
let from_step = 0
let crossing = -1
let value = 0
let stage = 0
let output = 0
let from = 0
let to = 0
let found = -1
let last = vector(2)
let last[0] = -1
let last[1] = -1

dc vctl $&sweep_from $&sweep_to $&step
let found = -1
meas dc found when v(vlow)=$&half fall=1
let centre[0] = found
let found = -1
meas dc found when v(vhigh)=$&half rise=1
let centre[1] = found

let stage = 0
while stage lt 3
  let from_step = step
  let step = step/5
  let output = 0
  while output lt 2
    if centre[output] gt 0
      let from = centre[output] - from_step
      let to = centre[output] + from_step
      dc vctl $&from $&to $&step
      let found = -1
      let crossing = -1
      if output = 0
        meas dc found when v(vlow)=$&half fall=1
        meas dc crossing when v(vlow)=$&half cross=last
      else
        meas dc found when v(vhigh)=$&half rise=1
        meas dc crossing when v(vhigh)=$&half cross=last
      end
      let centre[output] = found
      let last[output] = crossing
    end
    let output = output + 1
  end
  let stage = stage + 1
end

* the finest sweep must hold a single crossing, so its first and last agree
let value = centre[0]
echo "vlow_first = $&value"
let value = last[0]
echo "vlow_last = $&value"
let value = centre[1]
echo "vhigh_first = $&value"
let value = last[1]
echo "vhigh_last = $&value"
.endc
.end
