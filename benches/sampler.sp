* sampler bench: phase_sampler against tap spacing, tap 8 offset and vctrl

.param period=1562.5p
.param spacing={1562.5p/8}
.param offset=0
.param vc=0.9
.param base=0.2n
.param edge=80p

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
Vctrl vctrl 0 {vc}

* taps and strobe
Vtap0 drive0 0 pulse(0 {vdd} {base} {edge} {edge} {period/2 - edge} {period})
Vtap1 drive1 0 pulse(0 {vdd} {base + d1} {edge} {edge} {period/2 - edge} {period})
Vtap2 drive2 0 pulse(0 {vdd} {base + d2} {edge} {edge} {period/2 - edge} {period})
Vtap3 drive3 0 pulse(0 {vdd} {base + d3} {edge} {edge} {period/2 - edge} {period})
Vtap4 drive4 0 pulse(0 {vdd} {base + d4} {edge} {edge} {period/2 - edge} {period})
Vtap5 drive5 0 pulse(0 {vdd} {base + d5} {edge} {edge} {period/2 - edge} {period})
Vtap6 drive6 0 pulse(0 {vdd} {base + d6} {edge} {edge} {period/2 - edge} {period})
Vtap7 drive7 0 pulse(0 {vdd} {base + d7} {edge} {edge} {period/2 - edge} {period})
Vtap8 drive8 0 pulse(0 {vdd} {base + d8} {edge} {edge} {period/2 - edge} {period})
Vstrobe drive_strobe 0 pulse(0 {vdd} {base + 2.8*period} {edge} {edge} {period - edge} {16*period})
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

* cases: aligned, 150 ps late, 150 ps early, 60 ps late, line of 1.5 periods, line of 0.75 periods
compose case_spacing values 1 1 1 1 1.5 0.75
compose case_offset values 0 150e-12 (-150e-12) 60e-12 0 0
compose case_vctrl values 0.9 0.4 1.4 0.9 0.4 1.4
set errors = 0
set power = 0

foreach case 0 1 2 3 4 5
  setplot const
  let spacing_now = case_spacing[$case] * period / 8
  let offset_now = case_offset[$case]
  let vctrl_now = case_vctrl[$case]
  let tstop = base + 20 * period
  alterparam spacing = $&spacing_now
  alterparam offset = $&offset_now
  alterparam vc = $&vctrl_now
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
  let check_index = floor((base + 19.8 * period) / step)
  let hold_index = floor((base + 4.6 * period) / step)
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
    let first = floor((base + 3.3 * period) / step)
    let last = floor((base + 19.3 * period) / step)
    let power_now = -1e6 * supply * mean(i(vsupply)[first,last])
    set power = "$&power_now"
  end
end

* window sweep, tap 8 offset in 20 ps steps
set late_edge = 0
set early_edge = 0
foreach offset_ps -220 -200 -180 -160 -140 -120 -100 -80 -60 -40 -20 0 20 40 60 80 100 120 140 160 180 200 220
  setplot const
  let offset_now = $offset_ps * 1e-12
  let spacing_now = period / 8
  let tstop = base + 5 * period
  alterparam spacing = $&spacing_now
  alterparam offset = $&offset_now
  alterparam vc = 0.9
  reset
  tran 5p $&tstop 0 10p
  linearize
  let supply = v(vdd)[0]
  let check_index = floor((base + 4.9 * period) / step)
  let late_bit = v(late)[check_index] gt supply / 2
  let early_bit = v(early)[check_index] gt supply / 2
  echo "offset $offset_ps ps: early $&early_bit late $&late_bit"
  if $offset_ps gt 0
    if late_bit = 1
      if $late_edge = 0
        set late_edge = "$offset_ps"
      end
    end
  end
  if $offset_ps lt 0
    if early_bit = 0
      if $early_edge = 0
        set early_edge = "$offset_ps"
      end
    end
  end
end

* comparator thresholds
setplot const
alterparam spacing = $&spacing_now
alterparam offset = 0
reset
dc vctrl 0.2 1.6 0.005
let half = v(vdd)[0] / 2
meas dc vlow_threshold_v when v(vlow)=$&half fall=1
meas dc vhigh_threshold_v when v(vhigh)=$&half rise=1

* each edge sits half a step before the first offset that reads the other way
let window_late = $late_edge - 10
let window_early = 10 - $early_edge
echo "errors = $errors"
echo "window_late_ps = $&window_late"
echo "window_early_ps = $&window_early"
echo "power_uw = $power"
.endc

.end
