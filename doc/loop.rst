Loop design
===========

The loop sets the slice code so that the bleed ring counts as fast as the reference ring. Its plant
is the V_AES rail, a capacitor fed by the slice array and drained by the load and the bleed:

.. math::

   C \frac{dV}{dt} = I_{slices}(code, V_{DD}) - I_{load}(V) - I_{bleed}(V)

Around the target both drains are conductances. The accelerator is an inverter bank, so its current
follows its supply (250 uA at 0.74 V is 0.34 mS), and the bleed ring and bank add about 0.35 mS.
The rail therefore settles with tau = C / G, and one slice moves its resting level by I_u / G. The
table gives these at each corner from the model's fitted parameters (bench/model.py at the corner's
own supply, the extracted slice array and sensing core). A count is one bleed edge in a 1 us
window.

.. list-table:: The plant at the target, from the fitted model
   :header-rows: 1

   * - Corner, load
     - C (pF)
     - G (mS)
     - tau (us)
     - I_u (uA)
     - Slices needed
     - One slice (mV, counts)
     - One count (mV)
   * - tt, rated
     - 301
     - 0.71
     - 0.43
     - 26.1
     - 12.7
     - 37, 4.8
     - 7.7
   * - tt, bleed only
     - 301
     - 0.37
     - 0.82
     - 26.1
     - 3.1
     - 71, 9.1
     - 7.7
   * - ss_cold, rated
     - 331
     - 0.67
     - 0.49
     - 13.6
     - 22.9
     - 20, 2.8
     - 7.3
   * - ss_cold, bleed only
     - 331
     - 0.33
     - 0.99
     - 13.6
     - 4.5
     - 41, 5.6
     - 7.3
   * - ff_hot, rated
     - 271
     - 0.70
     - 0.39
     - 44.7
     - 7.8
     - 64, 6.3
     - 10.2
   * - ff_hot, bleed only
     - 271
     - 0.36
     - 0.75
     - 44.7
     - 2.2
     - 124, 12.1
     - 10.2

So tau runs from 0.39 us (ff_hot, rated load) to 0.99 us (ss_cold, bleed only), which is as long as
a window, and a slice is worth 3 to 12 counts. Note that at ff_hot with the bleed alone a half slice
moves V_AES by 62 mV, about half the band, so there the loop must find the one right half-slice
code.

Why the level alone is not enough
---------------------------------

A decision taken on the rail's level within a window of a code change sees part of that change and
the tail of the one before. Counted from 0.25 to 0.75 us after a change, as the first search did,
the average of e^(-t/tau) is 0.2 at the fastest tau and 0.5 at the slowest, so up to half of the
previous step is still in the count. After window 0, which then ran every slice for a whole window
and lifted V_AES to 1.0 to 1.3 V, that tail was larger than any later bit, and the search dropped
bits on a rail that was still falling. At tt and 1.32 V it ended on code 14 where 17 is needed, and READY rose with V_AES
at 0.62 V (doc/records/wake_1v32_tt.txt, the record of that design).

Where the rail is going
-----------------------

A search window counts in two halves of eight cycles, from cycle 13 of the window before to cycle 5
and from cycle 5 to cycle 13, so each decision knows the rail's level and its slope. For an
exponential rail the resting count is n_2 + g (n_2 - n_1), with g = 1 / (exp(T/tau) - 1) for
half-window spacing T. Over the table g runs from 0.38 (ff_hot, rated) to 1.53 (ss_cold, bleed
only). We use g = 3/8, just below the fastest value, so the prediction never reads a step further
than the rail will go (R33). At the slow end it falls short, and the last decision's rounding and
tracking make that up. In integers the search keeps a unit when 11 n_2 - 8 r_2 - 3 n_1 is at most
zero, r_2 being the reference count of the second half. A smaller gain lets the first decisions
drop units on the rail that is still falling from window 0.

The first version of this search used g = 0.5 and moved the code up or down from 28 by 14, 8, 4, 2
and 1 half slices. On the loop model it met every rated-load wake-up, but on transistors it took the
rail down to 0.55 V at tt, where the bleed ring's level shifter stops, and at ff_hot the prediction
read a rail that triode had sped up too far and ended a half slice high (doc/failures.rst).

The search
----------

Window 0 runs every slice for eight CLK cycles (0.5 us) to charge V_AES: the controller leaves
reset at cycle 8 of its window count. A whole window there lifted V_AES to 1.1 to 1.3 V, and the
first decisions read a rail still falling from it; half a window lifts it to 0.9 to 1.2 V on
transistors. The search then tries 16, 8, 4, 2 and 1 units in windows
1 to 5 and keeps each while the predicted count is at most the reference count. Keeping a unit
while the rail is short of the target gives the largest code that falls short, up to a slice low
(R34), so the last decision also rounds to the nearest half slice. At the last trial, code 2u, the
predicted error in the eight-fold half-window scale of the search picks the code: 2u + 1 at -6 or
less, 2u up to +6, 2u - 1 up to +18 and 2u - 2 above. A step of 12 there is three counts of a
whole window, about a half slice at ff_hot under load, so the result lands inside READY's band
where the search's decisions were right. Window 6 is the first tracking window. READY can rise at
its end, 6.6 us after PD falls, and at window 7's end, 7.6 us, so a search that ends a half slice
off still wakes within 8 us once window 6 has stepped.

Tracking
--------

Tracking counts whole windows. Its error is the bleed count less the reference count plus a
quarter of the change of the bleed count from the last window, the same prediction at a 1 us
spacing. A code step lands about 3 cycles before a tracking window's count closes, so the window
after a step holds only part of it (about half at ff_hot), and the next window's change is mostly
that step settling, not a trend of the rail. A larger share reads it as error, and at ff_hot it
takes a whole slice where a half slice is due (doc/failures.rst). Beyond the deadband of 2 counts
tracking takes a half slice, beyond twice the deadband a whole slice, except that a whole slice is
never taken against the direction of the last step. That rule stops the limit cycle of whole
slices (codes 3, 5, 3, 5) that the loop model showed at 1.32 V with the bleed alone, where a half
slice is about 6 counts. The re-acquisition bound below still adds half the change.

The tracking windows that follow a search start with a count that still holds the search's last
step: the step lands 2 cycles into their first half. They count in two halves, as a search window
does, for as long as they step (fresh windows), and their whole-window count is the sum of the
halves. A fresh window judges the level where the rail is going, with the search's gain of three
eighths over the half-window spacing: the whole-window error plus 1.75 times the change from the
first half to the second, 4 e + 7 (n_2 - n_1) in the four-fold scale of the deadband. The window
after the last fresh one has no trend, because its change from the fresh window's sum is that
settling too. Neither takes more than half a slice: the search leaves the code within about a half
slice of the need, and at tt with 1.32 V the first whole window after the search read 5 counts low
on a rail that rested 4 to 5 counts low, where a whole slice overshot (doc/failures.rst).

Re-acquisition
--------------

A load that starts or stops moves the need by up to 20 slices, and tracking at one slice a window
would leave V_AES out of band for many windows (R27, R28). When the count error is beyond 8 counts
in two tracking windows, in level and in prediction alike, and the rail is not already moving
back, the controller jumps 16 half slices towards the error and searches again with steps of 12,
8, 4, 2 and 1. An error of more than 24 counts, as a load step gives, starts the search after one
window. No re-acquisition starts at code 65, where the capacity check decides, and a search that
saturates at 65 with the bleed count below the reference count counts towards the capacity alarm
(R37). The search reaches 43 half slices either way, which covers the largest step in the table
(ss_cold, 23 slices). A jump down follows a load that stopped, and with the bleed and a light load
tau is 0.7 to 1 us, where g is 1.0 to 1.5, so the search that follows it decides on the whole change
from the first half to the second (g = 1), the second half's error plus that change. With three
eighths it read a falling rail as high, stepped on down to code 0 and took V_AES to 0.49 V on the
model.

READY
-----

READY rises at the end of a tracking window from window 6 on when the count error is within READY's
band and the rail is steady, every check has been decided and no alarm is pending. It falls when
the error leaves the wider outer band, when a search starts and when tracking takes a whole slice.
At ff_hot the band is 3 counts in and 4 out: three counts are 31 mV, which with half the load ripple
(23 mV) stays inside the 57 mV below the target there, where four counts (41 mV) would not. A count
is worth less where the rings run slower, 7.7 mV at tt and 7.3 mV at ss_cold, so where the
reference count is below 50 (47 to 48 at tt, 39 to 40 at ss_cold, 52 at ff_hot) the band is a count
wider, 4 in and 5 out: about 30 mV in and 38 mV out at every corner. Four counts and half the
ripple are 54 mV at tt and 57 mV at ss_cold against the 60 mV below the target. With 3 counts at tt
READY fell at 1.32 V when the first whole window after the search read 4 to 5 counts low on a rail
that rested there, in band (doc/failures.rst).

Steady means that the count moved by at most 3 counts from the last window. A fresh window has no
last whole window, so there the level that its halves point to at the window's end, the
whole-window error plus the second half's count less the first half's, must also be within the
band. The window after the last fresh one has no trend and is taken as steady. A rail that still
falls or rises after the search therefore holds READY back for a window, while a rail that is
settling towards the target inside the band does not.

READY cannot warn of a step that has not happened: a burst from idle pulls V_AES down within its
first window, and READY falls at the end of the window that counts it (R36).

The alarm checks go on through a search. The target-headroom check runs every window, and the
headroom check is held off while a search runs or the code stepped down, as long as the divider
count stays above the reference count, because a load that stops lifts V_AES above VDIV at a legal
supply.

Below about 0.6 V of V_AES the bleed ring's level shifter stops, so its acknowledge goes missing
and the count reads as zero. Zero asks for more current, which is what a rail that low needs, and a
zero count gives no trend and no prediction. The idle counters are cleared whether or not their
ring acknowledged, because a counter left uncleared added its old count to the next interval and
read a rail at 0.6 V as above the target.

The grid on the model
---------------------

``make loop_grid`` runs hs_ctrl in Icarus around the Verilog-A model, fitted at tt, ss_cold and
ff_hot from the extracted blocks as the controller bench fits it, over VDD 1.14, 1.20 and 1.32 V,
with CLK's first edge at the bench's phase and 15.6, 31.25 and 47 ns later, and five load cases:
wake-up at rated load, wake-up with the bleed alone, a stop of the clock part (four fifths of the
load) after READY, a stop and a restart ten windows later, and a start after READY from the data
part alone. A wake-up case holds V_AES to its band from READY's first rise to the end of the run,
asks that READY not fall again, and that READY with V_AES in band last from at most 8 us after PD;
the load-step cases hold V_AES to the band at every instant with READY high (except the two windows
after a load step, which READY cannot know of yet) and ask for READY back within 12 us of each
step. Every case asks for READY within 8 us of PD falling and no ALARM. doc/records/loop_grid.txt
has every case, and the table sums it up (model, this cut): 152 of the 180 cases pass every check,
and 77 of the 90 at the two phases that the grid ran before (against 52).

.. list-table:: Loop grid on the model
   :header-rows: 1

   * - Check
     - Result
   * - V_AES in band once READY has risen, no READY fall after a wake-up
     - V_AES at 0.693 to 0.794 V from READY's first rise in every wake-up; one READY fall, with the
       bleed alone at tt with 1.32 V and CLK 31.25 ns later
   * - READY within 8 us, rated load
     - 6.57 to 6.61 us in 28 of 36 cases and 7.57 to 7.61 us in the other 8
   * - READY within 8 us, light load (bleed alone, or the data part alone)
     - with the bleed alone 6.57 to 7.61 us in 19 of 36 cases, 8.57 to 8.61 us in 16 and 14.58 us in
       one; with the data part alone late in 11 of 36 (13.57 to 15.61 us), which fails those
       start-after-READY cases
   * - READY back within 12 us of a load step
     - 0.5 to 10.5 us in every case
   * - no ALARM
     - met in every case

The rated-load wake-up on transistors (doc/datasheet.rst, Wake-up) raises READY at its first chance,
6.57 to 6.61 us after PD, at each corner and at tt with 1.32 V with CLK's first edge at the bench's
phase and 15.6, 31.25 and 47 ns later (CI rows, ``make clk_quarter``, ``make clk_phase``, ``make
clk_late``; doc/records/clk_*.txt), with V_AES at 0.691 to 0.784 V from READY on and no READY fall.
``make supply_ends`` runs the other supply ends at the bench's phase and 47 ns later
(doc/records/supply_end_*.txt): READY at 6.60 to 6.61 us in nine of the ten runs and at its second
chance, 7.61 us, at ss_cold with 1.32 V at the bench's phase, where the search ends a half slice
low and window 6 steps; V_AES is at 0.699 to 0.771 V from READY on and READY does not fall. The
light-load wake-ups stay slow on the model: with the bleed alone tau is up to 1 us, and the rail is
still settling when READY is due. They stand in signoff/pending with these figures.
