Haulshield trip bench: VDD where the divider ring catches the bleed ring
.param vdd=1.2
* The search drives its own supply, so the corner's vdd is not used here.
.param vsup=1.0 vref=0.74

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include ../spice/hs_sense.spice
.include ../build/xschem/hs_lshift.spice

* supply under search
Vsup sup 0 {vsup}
Rsup sup vdda 1

* VAES held at 0.74 V, with the macro's 300 pF on it: the bleed bank's current pulses would
* otherwise pull the bleed ring
Vaes aes_source 0 0.74
Raes aes_source vaes 10
Caes vaes 0 300p

* reference through its source impedance
Vref ref_source 0 {vref}
Rref ref_source vref 1k

* ring enable at the searched supply
Vrun run_source 0 pwl(0 0 5n 0 5.2n {vsup})
Rrun run_source run 1k

* sensing core: bleed ring and bank on VAES, reference ring on VREF, divider ring on VDIV
Xsense vdda 0 vaes vref run out_bleed outb_bleed out_ref outb_ref out_div outb_div hs_sense

* level shifters into their counter clocks, one per ring so that all three see the same load
Xls_bleed vdda 0 out_bleed outb_bleed ls_bleed hs_lshift
Xls_ref vdda 0 out_ref outb_ref ls_ref hs_lshift
Xls_div vdda 0 out_div outb_div ls_div hs_lshift
Xbuf_bleed ck_bleed ls_bleed vdda 0 sg13g2_buf_1
Xbuf_ref ck_ref ls_ref vdda 0 sg13g2_buf_1
Xbuf_div ck_div ls_div vdda 0 sg13g2_buf_1
Cck_bleed ck_bleed 0 3f
Cck_ref ck_ref 0 3f
Cck_div ck_div 0 3f

* The divider settles with about 90 ns, so it starts near its loaded value, and VREF at its source.
.ic v(xsense.vdiv)={0.7692*vsup-0.020} v(vref)={vref}

.option method=gear reltol=1e-3
.save v(ck_bleed) v(ck_div) v(vdda)

.control
set num_threads=1

* Regula falsi on the divider ring's excess frequency over the bleed ring's: two supplies that
* bracket every sample, then two steps, each at the root of the line through the newest point
* and the nearest point of opposite sign. The trip is the root of the last such line, so it never
* leaves the bracket, and four runs do the work of a seven-step bisection.
let supply = vector(4)
let excess = vector(4)
let supply[0] = 0.94
let supply[1] = 1.04
set failed = 0
set step = 0
set partner = 0

repeat 4
  if $step = 2
    let supply[2] = supply[0] - excess[0] * (supply[1] - supply[0]) / (excess[1] - excess[0])
  end
  if $step = 3
    set partner = 0
    if excess[1] * excess[2] < 0
      set partner = 1
    end
    let supply[3] = supply[2] - excess[2] * (supply[$partner] - supply[2]) / (excess[$partner] - excess[2])
  end
  let now = supply[$step]
  set now = "$&now"
  alterparam vsup = $now
  reset
  tran 1n 440n
  rusage time

  * A failed measure would leave the last step's time in place, so the frequencies are
  * cleared to a sentinel first and checked after.
  let f_bleed = -1
  let f_div = -1
  let threshold = v(vdda)[5] / 2
  meas tran bleed_first when v(ck_bleed)=threshold td=150n rise=1
  meas tran bleed_last when v(ck_bleed)=threshold td=150n rise=7
  meas tran div_first when v(ck_div)=threshold td=150n rise=1
  meas tran div_last when v(ck_div)=threshold td=150n rise=7
  let f_bleed = 6 / (bleed_last - bleed_first)
  let f_div = 6 / (div_last - div_first)
  if f_bleed < 0
    set failed = 1
  end
  if f_div < 0
    set failed = 1
  end
  let excess[$step] = f_div / f_bleed - 1
  echo "step vsup $now: bleed $&f_bleed Hz, divider $&f_div Hz"
  if $step = 1
    if excess[0] * excess[1] > 0
      set failed = 2
    end
  end
  if $failed > 0
    break
  end
  let next = $step + 1
  set step = "$&next"
end

* no figure unless both rings ran at every step and the first two supplies bracket the trip
if $failed = 1
  echo "trip search failed: a ring did not toggle at every step"
else
  if $failed = 2
    echo "trip outside 0.94 to 1.04 V, no figure"
  else
    set partner = 2
    let near = abs(supply[2] - supply[3])
    if excess[2] * excess[3] > 0
      let near = 1
    end
    if excess[0] * excess[3] < 0
      if abs(supply[0] - supply[3]) < near
        set partner = 0
        let near = abs(supply[0] - supply[3])
      end
    end
    if excess[1] * excess[3] < 0
      if abs(supply[1] - supply[3]) < near
        set partner = 1
      end
    end
    let trip = 1000 * (supply[3] - excess[3] * (supply[$partner] - supply[3]) / (excess[$partner] - excess[3]))
    echo "vdd_trip_mv = $&trip"
  end
end
.endc
.end
