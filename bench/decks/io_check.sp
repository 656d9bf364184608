* ------------------------------------------------------------------------------
* io_check.sp    refbuf and outbuf timing, gating and power
* ------------------------------------------------------------------------------
.option method=trap

* ------------------------------------------------------------------------------
* supplies, one source per block
* ------------------------------------------------------------------------------
Vdd_ref    vdd_ref    0  {vdd}
Vdd_out    vdd_out    0  {vdd}

* ------------------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------------------
* REF at 75 MHz, first rising edge at 2 ns
Vref       ref_src    0  PULSE(0 {vdd} 2n 100p 100p 6.5667n 13.3333n)
Rref       ref_src    ref      50

* OFF is asserted at 50 ns, between two REF edges
Voff       off_src    0  PWL(0 0 50n 0 50.1n {vdd})
Roff       off_src    off      50

* CK at 600 MHz, rising edges at 0.5 ns + k * 1.6667 ns. The enable flops
* start in an arbitrary state and are flushed by the first two CK cycles, so
* OUTCLK is only checked for idle from 5 ns on.
Vck        ck_src     0  PULSE(0 {vdd} 0.5n 50p 50p 0.78333n 1.66667n)
Rck        ck_src     ck       100

* OUT_EN rises and falls inside a CK high phase
Ven        en_src     0  PWL(0 0 10.7n 0 10.8n {vdd} 40.6n {vdd} 40.7n 0)
Ren        en_src     out_en   100

* ------------------------------------------------------------------------------
* blocks under test and their loads
* ------------------------------------------------------------------------------
Xrefbuf    ref off ref_ck ref_p ref_n ref_sync vdd_ref 0  refbuf
Cl_sync    ref_sync   0  10f
Cl_ck      ref_ck     0  50f
Cl_p       ref_p      0  5f
Cl_n       ref_n      0  5f

Xoutbuf    ck out_en outclk vdd_out 0  outbuf
Cl_lane    outclk     0  0.3p

.tran 5p 100n

.control
set num_threads=1
run

* levels from the supply actually simulated
let vsup   = v(vdd_ref)[0]
let half   = vsup / 2
let low10  = vsup * 0.1
let high90 = vsup * 0.9

* ------------------------------------------------------------------------------
* refbuf timing, REF rising edge at 15.33 ns and falling edge at 22 ns
* ------------------------------------------------------------------------------
meas tran t_ref_r  when v(ref)=$&half   rise=1 td=14n
meas tran t_p_r    when v(ref_p)=$&half rise=1 td=14n
meas tran t_n_f    when v(ref_n)=$&half fall=1 td=14n
meas tran t_ref_f  when v(ref)=$&half   fall=1 td=20n
meas tran t_p_f    when v(ref_p)=$&half fall=1 td=20n
meas tran t_n_r    when v(ref_n)=$&half rise=1 td=20n
meas tran refp_tr  trig v(ref_p) val=$&low10  rise=1 td=14n targ v(ref_p) val=$&high90 rise=1 td=14n
meas tran refn_tf  trig v(ref_n) val=$&high90 fall=1 td=14n targ v(ref_n) val=$&low10  fall=1 td=14n
meas tran t_ck_r   when v(ref_ck)=$&half rise=1 td=14n
meas tran refck_tr trig v(ref_ck) val=$&low10 rise=1 td=14n targ v(ref_ck) val=$&high90 rise=1 td=14n
meas tran t_sync_r when v(ref_sync)=$&half rise=1 td=14n

let refbuf_delay_ps    = (t_p_r - t_ref_r) * 1e12
let refbuf_delay_f_ps  = (t_p_f - t_ref_f) * 1e12
let skew_r = abs(t_p_r - t_n_f)
let skew_f = abs(t_p_f - t_n_r)
let refp_refn_skew_ps  = skew_r * 1e12
if skew_f gt skew_r
  let refp_refn_skew_ps = skew_f * 1e12
end
let refp_tr_ps         = refp_tr * 1e12
let refn_tf_ps         = refn_tf * 1e12
let refck_delay_ps     = (t_ck_r - t_ref_r) * 1e12
let refck_tr_ps        = refck_tr * 1e12
let refsync_delay_ps   = (t_sync_r - t_ref_r) * 1e12

* ------------------------------------------------------------------------------
* refbuf power and off-state levels, two whole REF cycles each
* ------------------------------------------------------------------------------
meas tran i_ref_on  avg i(Vdd_ref) from=10n     to=36.6667n
meas tran i_ref_off avg i(Vdd_ref) from=56.6667n to=83.3333n
meas tran refp_off_max  max v(ref_p)  from=56.6667n to=100n
meas tran refn_off_min  min v(ref_n)  from=56.6667n to=100n
meas tran refck_off_max max v(ref_ck) from=56.6667n to=100n
meas tran sync_off_pp   pp  v(ref_sync) from=56.6667n to=100n
let refbuf_on_uw  = -i_ref_on  * vsup * 1e6
let refbuf_off_uw = -i_ref_off * vsup * 1e6

* ------------------------------------------------------------------------------
* outbuf timing and power, ten whole CK cycles while enabled
* ------------------------------------------------------------------------------
meas tran t_ck_in   when v(ck)=$&half     rise=1 td=23.7n
meas tran t_out_r   when v(outclk)=$&half rise=1 td=23.7n
meas tran outclk_tr trig v(outclk) val=$&low10  rise=1 td=23.7n targ v(outclk) val=$&high90 rise=1 td=23.7n
meas tran outclk_tf trig v(outclk) val=$&high90 fall=1 td=23.7n targ v(outclk) val=$&low10  fall=1 td=23.7n
meas tran i_out_on  avg i(Vdd_out) from=20n to=36.6667n
meas tran outclk_off_max max v(outclk) from=45n to=100n
meas tran outclk_idle_max max v(outclk) from=5n to=10.7n
let outbuf_delay_ps = (t_out_r - t_ck_in) * 1e12
let outclk_tr_ps    = outclk_tr * 1e12
let outclk_tf_ps    = outclk_tf * 1e12
let outbuf_on_mw    = -i_out_on * vsup * 1e3

* ------------------------------------------------------------------------------
* OUTCLK pulse census around the enable and the disable
* ------------------------------------------------------------------------------
* Every high pulse that ends inside a window is timed at half supply, with
* linear interpolation between samples. A pulse narrower than 40 % of the
* CK period is a runt. The windows are located by bisection because the
* script loop is slow, about 2 ms a sample.
let tgrid  = time
let vout   = v(outclk)
let npts   = length(tgrid)
let runt_limit = 0.4 * 1.66667e-9
let runt_pulses   = 0
let outclk_pulses = 0
let width_min     = 1
let width_max     = 0

foreach window_start 9e-9 39e-9
  let t_start = $window_start
  let t_stop  = t_start + 9e-9

  let lo = 0
  let hi = npts - 1
  while hi - lo gt 1
    let mid = floor((lo + hi) / 2)
    if tgrid[mid] lt t_start
      let lo = mid
    else
      let hi = mid
    end
  end

  let t_rise = -1
  let k = hi
  while k lt npts
    if tgrid[k] gt t_stop
      break
    end
    let v0 = vout[k-1]
    let v1 = vout[k]
    if v0 lt half
      if v1 ge half
        let t_rise = tgrid[k-1] + (half - v0) / (v1 - v0) * (tgrid[k] - tgrid[k-1])
      end
    end
    if v0 ge half
      if v1 lt half
        if t_rise gt 0
          let width = tgrid[k-1] + (v0 - half) / (v0 - v1) * (tgrid[k] - tgrid[k-1]) - t_rise
          let outclk_pulses = outclk_pulses + 1
          if width lt runt_limit
            let runt_pulses = runt_pulses + 1
          end
          if width lt width_min
            let width_min = width
          end
          if width gt width_max
            let width_max = width
          end
        end
      end
    end
    let k = k + 1
  end
end
let outclk_width_min_ps = width_min * 1e12
let outclk_width_max_ps = width_max * 1e12

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
print refbuf_delay_ps
print refbuf_delay_f_ps
print refp_refn_skew_ps
print refp_tr_ps
print refn_tf_ps
print refck_delay_ps
print refck_tr_ps
print refsync_delay_ps
print refbuf_on_uw
print refbuf_off_uw
print refp_off_max
print refn_off_min
print refck_off_max
print sync_off_pp
print outbuf_delay_ps
print outclk_tr_ps
print outclk_tf_ps
print outbuf_on_mw
print outclk_off_max
print outclk_idle_max
print outclk_pulses
print outclk_width_min_ps
print outclk_width_max_ps
print runt_pulses
.endc
