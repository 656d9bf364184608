* ------------------------------------------------------------------------------
* bbpd_skew.sp    bbpd flip point and DOFS trim search
* ------------------------------------------------------------------------------
* The bench drives PRE_CK (600 MHz) and REFR_CK (one rising edge at t_ref)
* through 100 ohm with 50 ps edges. Each output also carries the erl input
* inverter and wire as a lumped load. The flip point is the skew
* PRE_CK - REFR_CK at which EARLY changes from 1 to 0, found by bisection
* over +-250 ps with 10 runs (0.5 ps). Codes 0 and 31 give the average step,
* then the code is bisected, and of the two codes around the zero crossing the
* nearer one is reported. For comparison, DCAL then puts the REFR_CK edge on
* both paths and DOFS is searched as the sequencer does it, bit 4 first, one
* decision a trial, keeping a trial that decides EARLY.

.option method=trap
.param skew   = 0
.param t_ref  = 4n
.param tck    = 1.6667n
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0
.param dcal   = 0

* ------------------------------------------------------------------------------
* supply and drive
* ------------------------------------------------------------------------------
vdd_bench vdd  0 {vdd}

vpre   pre_src  0 PULSE(0 {vdd} {t_ref+skew-2*tck-25p} 50p 50p {tck/2-50p} {tck})
rpre   pre_src  pre_ck 100
vrefr  refr_src 0 PULSE(0 {vdd} {t_ref-25p} 50p 50p 6.6667n 13.3333n)
rrefr  refr_src refr_ck 100

* erl input and wire
cl_pre  pre_ck  0 8f
cl_refr refr_ck 0 8f

vdofs0 dofs0 0 {b0*vdd}
vdofs1 dofs1 0 {b1*vdd}
vdofs2 dofs2 0 {b2*vdd}
vdofs3 dofs3 0 {b3*vdd}
vdofs4 dofs4 0 {b4*vdd}
vdcal  dcal  0 {dcal*vdd}

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------
xdut pre_ck refr_ck dofs0 dofs1 dofs2 dofs3 dofs4 dcal early vdd 0 bbpd
cl_early early 0 5f

* ------------------------------------------------------------------------------
* search
* ------------------------------------------------------------------------------
.control
set num_threads=1
setplot const
let lo = 0
let hi = 0
let mid = 0
let code = 0
let bit = 0
let rest = 0
let run = 0
let pass = 0
let flips = vector(32)*0
let low_code = 0
let high_code = 31
let best = 0
let runs = 0
let code_dcal = 0
let weight = 16

* passes 0 and 1 take codes 0 and 31, later passes bisect the code
while pass < 8
  if pass eq 0
    let code = 0
  end
  if pass eq 1
    let code = 31
  end
  if pass > 1
    if high_code - low_code < 2
      break
    end
    let code = floor((low_code + high_code)/2)
  end

  * code to DOFS bits
  let rest = code
  let bit = rest - 2*floor(rest/2)
  alterparam b0 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b1 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b2 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b3 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b4 = $&bit

  * skew bisection, EARLY is 1 at lo and 0 at hi
  let lo = -250e-12
  let hi = 250e-12
  let run = 0
  while run < 10
    let mid = (lo + hi)/2
    alterparam skew = $&mid
    reset
    tran 2p 5n
    let runs = runs + 1
    meas tran early_v find v(early) at=4.9n
    meas tran supply_v find v(vdd) at=4.9n
    if early_v > supply_v/2
      let lo = mid
    else
      let hi = mid
    end
    let run = run + 1
  end
  let flips[code] = (lo + hi)/2

  if pass > 1
    if flips[code] > 0
      let low_code = code
    else
      let high_code = code
    end
  end
  let pass = pass + 1
end

* search through DCAL
alterparam dcal = 1
while weight > 0.5
  let rest = code_dcal + weight
  let bit = rest - 2*floor(rest/2)
  alterparam b0 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b1 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b2 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b3 = $&bit
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  alterparam b4 = $&bit
  reset
  tran 2p 5n
  let runs = runs + 1
  meas tran early_v find v(early) at=4.9n
  meas tran supply_v find v(vdd) at=4.9n
  if early_v > supply_v/2
    let code_dcal = code_dcal + weight
  end
  let weight = floor(weight/2)
end

* nearer of the two codes around the zero crossing
let best = low_code
if abs(flips[high_code]) < abs(flips[low_code])
  let best = high_code
end
let step = (flips[0] - flips[31])/31

let flip_ps_dofs0   = flips[0]*1e12
let dofs_code       = best
let flip_ps_trimmed = flips[best]*1e12
let dofs_step_ps    = step*1e12
let flip_ps_dofs31  = flips[31]*1e12

echo "flip_ps_dofs0 = $&flip_ps_dofs0"
echo "flip_ps_dofs31 = $&flip_ps_dofs31"
echo "dofs_code = $&dofs_code"
echo "dofs_code_dcal = $&code_dcal"
echo "flip_ps_trimmed = $&flip_ps_trimmed"
echo "dofs_step_ps = $&dofs_step_ps"
echo "bbpd_runs = $&runs"
.endc
