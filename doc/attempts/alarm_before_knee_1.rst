alarm_before_knee, attempt 1
============================

What was run
  The knee bench (bench/knee.sp) from 0.99 V with the biases, V_AES and the divider tap from
  .ic, xtrtol=7 and reltol 1e-3, at tt, ss_cold and ff_hot with three mismatch samples each, on the
  extracted slice array and the schematic sensing core, in the clean-clone CI run of this cut.

What it gave
  Eight runs raised ALARM with the attenuation of the last window before it far above the 20 dB
  limit (see the README's results table). The run at ss_cold, sample 2, stopped with "timestep too
  small" at 0.81 us, so the row has no figure there. Settled edges runs at ss_cold with the drawn
  sensing core stopped the same way at 0.16 and 0.33 us, and one of them ran through at reltol
  1e-4, at about twice the CPU time.

Next
  Run the knee bench at reltol 1e-4 in the deck, or find the node that stalls the step (every
  failure so far is at ss_cold, early in a settled start), and keep the CPU time within the knee's
  allowance.
