* sampler bench: phase_sampler against tap spacing, tap 8 offset and vctrl

.param period=1562.5p
.param spacing={1562.5p/8}
.param offset=0
.param vc=0.9
.param base=0.2n
.param edge=80p
.param strobe_period=16
.param quiet=0
.param ramp_delay=50n
.param ramp_time=1u
.param ramp_span=0

* tap k rises k spacings after tap 0, folded into one period so every tap runs from the start
.param d1={1*spacing - period*floor(1*spacing/period)}
.param d2={2*spacing - period*floor(2*spacing/period)}
.param d3={3*spacing - period*floor(3*spacing/period)}
.param d4={4*spacing - period*floor(4*spacing/period)}
.param d5={5*spacing - period*floor(5*spacing/period)}
.param d6={6*spacing - period*floor(6*spacing/period)}
.param d7={7*spacing - period*floor(7*spacing/period)}
.param d8={8*spacing + offset - period*floor((8*spacing + offset)/period)}

Vsupply vdd 0 {vdd}
Vground vss 0 0
* vctrl, with a ramp on top for the threshold search
Vctrl vctrl sweep {vc}
Vsweep sweep 0 pwl(0 0 {ramp_delay} 0 {ramp_delay + ramp_time} {ramp_span} {ramp_delay + 2*ramp_time} 0)

* taps and strobe
Vtap0 drive0 0 pulse(0 {vdd} {quiet + base} {edge} {edge} {period/2 - edge} {period})
Vtap1 drive1 0 pulse(0 {vdd} {quiet + base + d1} {edge} {edge} {period/2 - edge} {period})
Vtap2 drive2 0 pulse(0 {vdd} {quiet + base + d2} {edge} {edge} {period/2 - edge} {period})
Vtap3 drive3 0 pulse(0 {vdd} {quiet + base + d3} {edge} {edge} {period/2 - edge} {period})
Vtap4 drive4 0 pulse(0 {vdd} {quiet + base + d4} {edge} {edge} {period/2 - edge} {period})
Vtap5 drive5 0 pulse(0 {vdd} {quiet + base + d5} {edge} {edge} {period/2 - edge} {period})
Vtap6 drive6 0 pulse(0 {vdd} {quiet + base + d6} {edge} {edge} {period/2 - edge} {period})
Vtap7 drive7 0 pulse(0 {vdd} {quiet + base + d7} {edge} {edge} {period/2 - edge} {period})
Vtap8 drive8 0 pulse(0 {vdd} {quiet + base + d8} {edge} {edge} {period/2 - edge} {period})
Vstrobe drive_strobe 0 pulse(0 {vdd} {quiet + base + 0.8*period} {edge} {edge} {period - edge} {strobe_period*period})
Rtap0 drive0 tap0 1k
Rtap1 drive1 tap1 1k
Rtap2 drive2 tap2 1k
Rtap3 drive3 tap3 1k
Rtap4 drive4 tap4 1k
Rtap5 drive5 tap5 1k
Rtap6 drive6 tap6 1k
Rtap7 drive7 tap7 1k
Rtap8 drive8 tap8 1k
Rstrobe drive_strobe strobe 1k

Xsampler tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 strobe vctrl
+ pattern0 pattern1 pattern2 pattern3 pattern4 pattern5 pattern6 pattern7 early late vlow vhigh vdd vss phase_sampler

* logic inputs and their wires
Cpattern0 pattern0 0 5f
Cpattern1 pattern1 0 5f
Cpattern2 pattern2 0 5f
Cpattern3 pattern3 0 5f
Cpattern4 pattern4 0 5f
Cpattern5 pattern5 0 5f
Cpattern6 pattern6 0 5f
Cpattern7 pattern7 0 5f
Cearly early 0 5f
Clate late 0 5f
Cvlow vlow 0 5f
Cvhigh vhigh 0 5f

.control
let period = 1562.5e-12
let base = 0.2e-9
let step = 5e-12
let window = 100e-12
let guard = 75e-12

set errors = 0
set power = 0

* comparator thresholds
* vctrl ramps up and back down with every tap held low. The first tap edge is
* moved a second out, which also keeps the pulse breakpoints out of the run.
* A ramp between 0.2 and 1.6 V must flip each output exactly once each way,
* then a ramp 20 times slower over 60 mV around the flip gives the threshold
* as the mean of its two crossings, which cancels the comparator's delay.
* The searches use transients because the kit's resistor model makes a DC
* sweep of the reference fall back on gmin stepping at nearly every point.
* Each measure starts from -1, so a search that finds no flip is counted as
* an error and prints no figure.
alterparam quiet = 1
alterparam vc = 0.2
alterparam ramp_span = 1.4
alterparam ramp_time = 2.8u
reset
tran 2n 5.65u 0 10n
linearize
let half = v(vdd)[0] / 2
let last_point = length(v(vlow)) - 1
let before_last = last_point - 1
let wrong = (v(vlow)[0] lt half) + (v(vhigh)[0] gt half)
let vlow_up = -1
let vlow_down = -1
let vhigh_up = -1
let vhigh_down = -1
meas tran vlow_up find v(vctrl) when v(vlow)=half fall=1
meas tran vlow_down find v(vctrl) when v(vlow)=half rise=1
meas tran vhigh_up find v(vctrl) when v(vhigh)=half rise=1
meas tran vhigh_down find v(vctrl) when v(vhigh)=half fall=1
foreach label vlow vhigh
  let bits = v($label) gt half
  let flips = mean(abs(bits[1,last_point] - bits[0,before_last])) * last_point
  let failed = (flips ne 2) + ({$label}_up lt 0) + ({$label}_down lt 0)
  echo "$label wide ramp: $&flips flips"
  let centre = ({$label}_up + {$label}_down) / 2
  if failed gt 0
    let centre = -1
  end
  set {$label}_centre = "$&centre"
  let wrong = wrong + failed
end
let total = $errors + wrong
set errors = "$&total"

set vlow_figure = -1
set vhigh_figure = -1
foreach side 1 2
  setplot const
  if $side = 1
    set label = vlow
    set centre = $vlow_centre
  else
    set label = vhigh
    set centre = $vhigh_centre
  end
  let start = $centre - 0.03
  if start gt 0
    alterparam vc = $&start
    alterparam ramp_span = 0.06
    alterparam ramp_time = 3u
    reset
    tran 2n 6.05u 0 10n
    linearize
    let half = v(vdd)[0] / 2
    let bits = v($label) gt half
    let last_point = length(bits) - 1
    let before_last = last_point - 1
    let flips = mean(abs(bits[1,last_point] - bits[0,before_last])) * last_point
    let {$label}_rise = -1
    let {$label}_fall = -1
    meas tran {$label}_rise find v(vctrl) when v($label)=half rise=1
    meas tran {$label}_fall find v(vctrl) when v($label)=half fall=1
    let wrong = (flips ne 2) + ({$label}_rise lt 0) + ({$label}_fall lt 0)
    if wrong = 0
      let threshold = ({$label}_rise + {$label}_fall) / 2
      let spread_mv = 1000 * abs({$label}_rise - {$label}_fall)
      echo "$label slow ramp: crossings $&spread_mv mV apart"
      set {$label}_figure = "$&threshold"
    end
    let total = $errors + wrong
    set errors = "$&total"
  end
end
alterparam quiet = 0
alterparam ramp_span = 0

setplot const
* cases: aligned, 150 ps late, 150 ps early, 60 ps late, line of 1.5 periods, line of 0.75 periods
compose case_spacing values 1 1 1 1 1.5 0.75
compose case_offset values 0 150e-12 (-150e-12) 60e-12 0 0
compose case_vctrl values 0.9 0.4 1.4 0.9 0.4 1.4
compose case_strobe values 16 6 6 6 6 6

* The first strobe comes 0.8 periods in, so the sampler updates on the tap 0
* edge at two periods and must hold until the edge after the next strobe.
* Case 0 keeps the product's 16-period strobe for the power figure, and the
* others strobe every 6 periods to save run time.
foreach case 0 1 2 3 4 5
  setplot const
  let spacing_now = case_spacing[$case] * period / 8
  let offset_now = case_offset[$case]
  let vctrl_now = case_vctrl[$case]
  let strobe_now = case_strobe[$case]
  let tstop = base + (strobe_now + 2) * period
  alterparam spacing = $&spacing_now
  alterparam offset = $&offset_now
  alterparam vc = $&vctrl_now
  alterparam strobe_period = $&strobe_now
  reset
  tran 5p $&tstop 0 10p
  linearize

  * expected outputs, -1 where a tap edge is too close to the sampling edge to call
  let expect = vector(12)
  foreach k 1 2 3 4 5 6 7 8
    let delay = $k * spacing_now
    if $k = 8
      let delay = delay + offset_now
    end
    let phase = delay / period - floor(delay / period)
    let margin = period * abs(phase - 0.5)
    let margin_wrap = period * phase
    if margin_wrap gt period / 2
      let margin_wrap = period - margin_wrap
    end
    let bit = phase gt 0.5
    if margin lt guard
      let bit = -1
    end
    if margin_wrap lt guard
      let bit = -1
    end
    let expect[$k - 1] = bit
  end
  let lead = 8 * spacing_now + offset_now
  let lead = lead - period * floor(lead / period)
  if lead gt period / 2
    let lead = lead - period
  end
  let late_phase = (window - lead) - period * floor((window - lead) / period)
  let early_phase = (-window - lead) - period * floor((-window - lead) / period)
  let expect[8] = early_phase lt period / 2
  let expect[9] = late_phase ge period / 2
  let expect[10] = vctrl_now lt 0.5
  let expect[11] = vctrl_now gt 1.3

  * read every output just before the next strobe and over the hold time
  let supply = v(vdd)[0]
  let check_index = floor((base + (strobe_now + 1.8) * period) / step)
  let hold_index = floor((base + 2.6 * period) / step)
  let case_errors = 0
  let index = 0
  set readout = ""
  foreach name pattern0 pattern1 pattern2 pattern3 pattern4 pattern5 pattern6 pattern7 early late vlow vhigh
    let value = v($name)[check_index]
    let swing = vecmax(v($name)[hold_index,check_index]) - vecmin(v($name)[hold_index,check_index])
    let wanted = expect[index]
    let wrong = swing gt 0.2 * supply
    if wanted lt 0
      let wrong = wrong + (abs(value - supply / 2) lt 0.3 * supply)
    else
      let wrong = wrong + (abs(value - wanted * supply) gt 0.2 * supply)
    end
    let wrong = wrong gt 0
    let case_errors = case_errors + wrong
    let bit = value gt supply / 2
    set readout = "$readout $&bit"
    let index = index + 1
  end
  echo "case $case read$readout, wanted $&expect, wrong $&case_errors"
  let total = $errors + case_errors
  set errors = "$&total"

  * power over one whole strobe cycle, locked line
  if $case = 0
    let first = floor((base + 1.3 * period) / step)
    let last = floor((base + 17.3 * period) / step)
    let power_now = -1e6 * supply * mean(i(vsupply)[first,last])
    set power = "$&power_now"
  end
end

* lock window edges
* Runs 0 to 2 check the aligned line and both ends of the search, then each
* edge is bisected five times from a 240 ps bracket, which leaves 7.5 ps.
* Each run is three periods long, with the decision on the tap 0 edge at two.
set late_inside = 0
set late_outside = 240
set early_inside = 0
set early_outside = -240
setplot const
compose start_offsets values 0 240 (-240)
let run = 0
while run lt 13
  if run lt 3
    let offset_ps = start_offsets[run]
  else
    if run lt 8
      let offset_ps = (($late_inside) + ($late_outside)) / 2
    else
      let offset_ps = (($early_inside) + ($early_outside)) / 2
    end
  end
  let offset_now = offset_ps * 1e-12
  let spacing_now = period / 8
  let tstop = base + 3 * period
  alterparam spacing = $&spacing_now
  alterparam offset = $&offset_now
  alterparam vc = 0.9
  alterparam strobe_period = 16
  reset
  tran 5p $&tstop 0 10p
  linearize
  let supply = v(vdd)[0]
  let check_index = floor((base + 2.9 * period) / step)
  let late_bit = v(late)[check_index] gt supply / 2
  let early_bit = v(early)[check_index] gt supply / 2
  set late_text = "$&late_bit"
  set early_text = "$&early_bit"

  setplot const
  let late_bit = $late_text
  let early_bit = $early_text
  set offset_text = "$&offset_ps"
  echo "offset $offset_text ps: early $&early_bit late $&late_bit"
  let wrong = 0
  if run = 0
    let wrong = late_bit + early_bit
  end
  if run = 1
    let wrong = (1 - late_bit) + early_bit
  end
  if run = 2
    let wrong = late_bit + (1 - early_bit)
  end
  if run gt 2
    if run lt 8
      if late_bit = 1
        set late_outside = "$offset_text"
      else
        set late_inside = "$offset_text"
      end
    else
      if early_bit = 1
        set early_outside = "$offset_text"
      else
        set early_inside = "$offset_text"
      end
    end
  end
  if wrong gt 0
    echo "window search: offset $offset_text ps reads the wrong way"
  end
  let total = $errors + wrong
  set errors = "$&total"
  let run = run + 1
end

* each window edge is the middle of its last bracket
setplot const
let window_late = (($late_inside) + ($late_outside)) / 2
let window_early = -(($early_inside) + ($early_outside)) / 2
let missing = ($vlow_figure lt 0) + ($vhigh_figure lt 0)
let total = $errors + missing
set errors = "$&total"
echo "errors = $errors"
echo "window_late_ps = $&window_late"
echo "window_early_ps = $&window_early"
echo "power_uw = $power"
if $vlow_figure gt 0
  echo "vlow_v = $vlow_figure"
else
  echo "vlow search failed, no vlow_v"
end
if $vhigh_figure gt 0
  echo "vhigh_v = $vhigh_figure"
else
  echo "vhigh search failed, no vhigh_v"
end
.endc

.end
