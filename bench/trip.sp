Haulshield trip bench: VDD where the divider ring catches the bleed ring
.param vdd=1.2
* The search drives its own supply, so the corner's vdd is not used here.
.param vsup=1.0

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include ../build/xschem/hs_ring.spice
.include ../build/xschem/hs_divider.spice
.include ../build/xschem/hs_lshift.spice

* supply under search
Vsup sup 0 {vsup}
Rsup sup vdda 1

* VAES held at 0.74 V
Vaes aes_source 0 0.74
Raes aes_source vaes 10
Caes vaes 0 100p

* ring enable at the searched supply
Vrun run_source 0 pwl(0 0 5n 0 5.2n {vsup})
Rrun run_source run 1k

* rings and divider
Xdivider vdda 0 vdiv hs_divider
Xbleed vaes 0 run out_bleed outb_bleed hs_ring
Xdivring vdiv 0 run out_div outb_div hs_ring

* level shifters into their counter clocks
Xls_bleed vdda 0 out_bleed outb_bleed ls_bleed hs_lshift
Xls_div vdda 0 out_div outb_div ls_div hs_lshift
Xbuf_bleed ck_bleed ls_bleed vdda 0 sg13g2_buf_1
Xbuf_div ck_div ls_div vdda 0 sg13g2_buf_1
Cck_bleed ck_bleed 0 3f
Cck_div ck_div 0 3f

* The divider settles with about 90 ns, so it starts near its loaded value.
.ic v(vdiv)={0.7626*vsup-0.017}

.option method=gear reltol=1e-3
.save v(ck_bleed) v(ck_div) v(vdda)

.control
set num_threads=1

* search range and steps
set lo = 0.90
set hi = 1.10
set steps = 7
set moved_lo = 0
set moved_hi = 0
set failed = 0
set excess_lo = 0
set excess_hi = 0

repeat $steps
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vsup = $mid
  reset
  tran 0.5n 420n

  * A failed measure would leave the last step's frequency in place, so both
  * are cleared to a sentinel first and checked after.
  let f_bleed = -1
  let f_div = -1
  let threshold = v(vdda)[5] / 2
  meas tran bleed_first when v(ck_bleed)=threshold td=150n rise=1
  meas tran bleed_last when v(ck_bleed)=threshold td=150n rise=13
  meas tran div_first when v(ck_div)=threshold td=150n rise=1
  meas tran div_last when v(ck_div)=threshold td=150n rise=13
  let f_bleed = 12 / (bleed_last - bleed_first)
  let f_div = 12 / (div_last - div_first)

  if f_bleed < 0
    set failed = 1
  end
  if f_div < 0
    set failed = 1
  end
  let excess = f_div / f_bleed - 1
  if excess > 0
    set hi = "$mid"
    set excess_hi = "$&excess"
    set moved_hi = 1
  else
    set lo = "$mid"
    set excess_lo = "$&excess"
    set moved_lo = 1
  end
  echo "step vsup $mid: bleed $&f_bleed Hz, divider $&f_div Hz"
end

* no figure unless the trip lies inside the range
if $failed = 1
  echo "trip search failed: a ring did not toggle at every step"
else
  if $moved_lo = 0
    echo "trip below the search range, no figure"
  else
    if $moved_hi = 0
      echo "trip above the search range, no figure"
    else
      * last bracket closed by linear interpolation of the excess
      let trip = 1000 * ($lo + ($hi - $lo) * ($excess_lo) / (($excess_lo) - ($excess_hi)))
      echo "vdd_trip_mv = $&trip"
    end
  end
end
.endc
.end
