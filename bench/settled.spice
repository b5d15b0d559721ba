* Settled start for decks that begin in tracking: V_AES, the gate biases and the divider tap at
* their steady values, rings from a defined phase. A deck sets vsup_start, includes this after the
* harness and may move vaes_ic after it. The corner is told apart by its own supply, as the decks'
* settled codes are, and the bias points come from the bias bench at each corner.

.param vaes_ic=0.74
.param vbp_drop = {vdd < 1.17 ? 0.468 : (vdd > 1.26 ? 0.389 : 0.443)}
.param vbc_share = {vdd < 1.17 ? 0.441 : (vdd > 1.26 ? 0.449 : 0.438)}
.ic v(vaes)={vaes_ic} v(xcore.vbp)={vsup_start-vbp_drop} v(xcore.vbc)={vbc_share*vsup_start}
+ v(xcore.xsense.vdiv)={0.745*vsup_start}
+ v(xcore.out_bleed)=0 v(xcore.out_ref)=0 v(xcore.out_div)=0
