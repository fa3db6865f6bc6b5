.. =============================================================================
.. datasheet.rst
.. Datasheet of the 2.44 GHz VCO macro
.. =============================================================================

===================
baftank datasheet
===================

1. Description
==============

baftank is a 2.44 GHz LC VCO hard macro for the BLE radio of a wearable
patient monitor, built on IHP SG13G2. An NMOS cross-coupled pair drives a
center-tapped symmetric three-turn octagon coil whose tap sits at vdd, so the
tank is driven purely differentially and works at the coil's differential-mode
Q. A six-bit binary cap_cmim bank sets the band, and a tail mirror with
power-down sets the pair's current in 0.1 mA steps of code[5:3], which holds
the amplitude inside its window across the band. A CML buffer delivers the LO
at lo_p and lo_n. AC-coupled self-biased inverters feed a TSPC divide-by-four,
whose output div4 is counted against the 32 MHz reference by the band-select
logic to choose the code nearest 2.44 GHz. The frequency falls as the code
rises, so code 0 gives the top of the band and code 63 its bottom.

The pair, tail and bank are drawn by one gdstk script from the kit's PCells.
The buffer, divider and coil are simulated from their netlists with estimated
wire loads. The coil model is generated from the coil's geometry, with each
segment's resistance from a 2D filament solution of its cross-section.

2. Ports and pin functions
==========================

2.1 Macro
---------

The macro's ports are listed below, in the order of the baftank subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - Supply and the coil's center tap, decoupled by 20 pF on the macro
   * - vss
     - ground
     - Ground of every block and the substrate ties
   * - iref
     - input
     - Reference current of 50 uA into the pin, mirrored into the tail and
       the buffer's tail. The radio switches it off in power-down.
   * - pd
     - input
     - Power-down, active high
   * - b0 to b5
     - input
     - code[0] to code[5]. Every bit switches a bank capacitor, and
       code[5:3] also sets the tail current.
   * - lo_p, lo_n
     - output
     - Differential LO from the CML buffer, into 100 fF per side
   * - div4
     - output
     - LO divided by four, CMOS levels, into 20 fF. It is held low in
       power-down.

2.2 Band-select logic
---------------------

The band-select logic is placed beside the macro. It counts div4, drives the
code and adds the ports listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - ref_clk
     - input
     - 32 MHz reference clock
   * - rst_n
     - input
     - Reset, active low
   * - cal_start
     - input
     - A rising edge starts a calibration. An edge during a search is
       ignored, and a level already high when rst_n or pd is released counts
       as an edge.
   * - cal_done
     - output
     - Set when a calibration has finished and code holds its result
   * - code[5:0]
     - output
     - Bank and tail code, to b5 to b0 of the macro
   * - pd, div4
     - input
     - Shared with the macro. pd gates ref_clk and div4 at the logic's input
       with the kit's clock-gate cell.

After rst_n the code is 32 and cal_done is low. The logic is two blocks. An
always-on hold block keeps code, busy and cal_done, gates ref_clk and
synchronises the release, and a search block counts div4 and runs the search
from a ground that a footer switch opens in power-down. The hold block takes
the search block's requests through AND gates held by awake, so the floating
search block draws no current in it. The logic holds only a finished code
through power-down. A search that pd
interrupts is restarted from code[5] after the release, and every count window
waits at least 8 ref_clk cycles so that div4 is running when counting begins.

3. Operating conditions
=======================

The macro meets the rows of section 4 over the conditions listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Reference current into iref
     -
     - 50
     -
     - uA
   * - Noise of the reference current at 1 MHz
     -
     -
     - 9.5
     - pA/rtHz
   * - Reference clock, ref_clk
     -
     - 32
     -
     - MHz
   * - Load on lo_p and lo_n, each
     -
     - 100
     -
     - fF
   * - Load on div4
     -
     - 20
     -
     - fF

Every macro testbench feeds vdd through 1 nH and 0.1 ohm of bond wire from a
100 nF board capacitor, and drives pd and the code through 500 ohm. The five
corners at which every row is judged are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Devices
     - vdd (V)
     - Temp (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ss_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - ff_hot
     - ff
     - 1.32
     - 85
     - bcs
   * - ff_cold
     - ff
     - 1.32
     - -20
     - bcs

4. Electrical characteristics
=============================

The tables in this section are generated by ``make datasheet`` from the
values.csv of the |run|, with the limits read from signoff/baftank.limits.toml
(the specification's) and signoff/baftank.toml (the project's own). The
netlist column gives what each figure was simulated from, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Netlist
     - Simulated from
   * - extracted
     - The drawn block's extracted netlist alone (pair, tail or bank). The
       bank carries the capacitance to its static nets folded onto vss.
   * - extracted and schematic
     - The whole macro, with the pair, tail and bank extracted and the
       buffer, divider and coil from their netlists
   * - schematic
     - The buffer or the divider from its netlist alone
   * - drawn GDS
     - Distances measured on the drawn layout
   * - model
     - The real-number model of the macro

The phase-noise figure is an estimate, because ngspice has no periodic noise
analysis. The bench finds the code nearest 2.44 GHz and weights the .noise
densities of the tank, of each pair device at 64 phases of the swing and of
the tail at twice the carrier by the impulse sensitivity function. It adds the
tail's current noise through the frequency pushing df/dI_tail and the pair's
slow noise through the mean of its effective ISF. Supply noise, AM-to-PM
paths other than the pushing, and the noise of the buffer and divider beyond
their load on the tank are left out.

The estimate takes the reference current as noiseless. Its noise reaches the
tail multiplied by the mirror ratio (48 at ff_cold and code 38, where the
extracted tail carries 2.41 mA) and the carrier through the pushing of
-11.41 MHz/mA, so a reference at the maximum of section 3 brings the estimate
at ff_cold from -118.14 to -108.2 dBc/Hz. The pushing and the estimate come
from the phase-noise bench at ff_cold, and the tail current from the extracted
tail's DC curve in the model bench, read at the tail node's mean voltage in
the steady run (signoff sim on commit 8435cfc, whose phase-noise figures equal
those of the |run|).

The tail's noise is steered into the tank as from a current source, though
the tail capacitor makes the tail node close to an RF ground, and the buffer's
pushing through the shared reference is left out; both stay listed in
signoff/pending.

.. include:: datasheet_rows.rst

Of the 1.975 uA of pd_current at ff_hot, the extracted core, buffer and
divider draw 0.999 uA and the routed logic 0.976 uA, each integrated over four
whole ref_clk periods in a deck of its own (same run). The last three periods
read 1.9750, 1.9748 and 1.9746 uA, and shifting the window moved the figure by
0.32 nA. The redrawn bank's bias dividers left the figure within 0.4 nA of the
run of e76f98c (1.9746 uA), because at code 63 every driver's PMOS is off below
the open header.

5. Typical curves
=================

The frequency and amplitude against code are taken from the model at each
corner.

.. figure:: datasheet_frequency.png

   Frequency against code at the five corners, from the model, with the
   tuning_low and tuning_high limits at the ends of the band. From the |run|.

.. figure:: datasheet_amplitude.png

   Differential tank amplitude against code at the five corners, from the
   model, with the limits of the amplitude row. From the |run|.

.. figure:: datasheet_phase_noise.png

   Phase-noise estimate against offset. Every term is drawn at the corner with
   the highest total at 1 MHz, with its share of the total there, and the
   other corners' totals are drawn for comparison. The marker gives the
   phase_noise limit at 1 MHz. The white terms fall as 1/fm^2, and the
   close-in terms follow the tail's and the pair's noise at each offset. From
   the |run|.

6. Calibration
==============

The band-select logic finds the code by a binary search on the count of div4
edges over a fixed window of the reference clock:

1. The logic sets code[5] with the lower bits clear, as the first trial.
2. It waits at least 8 ref_clk cycles for the tank, the tail and the divider
   to settle on the trial code.
3. It counts div4 rising edges over 128 ref_clk cycles, a window of 4 us. The
   LO runs at four times div4, so one count is 1 MHz of LO and the target is
   2440 counts.
4. A count above the target means that the LO runs fast, and the trial bit
   is then kept to add capacitance. Otherwise it is cleared.
5. Steps 2 to 4 are repeated for code[4] down to code[0], six trials in all.
6. The logic keeps the nearer to 2440 counts of the last kept trial c and the
   last rejected trial c+1. Both were counted during the search, so no further
   window is needed.

The logic changes the code at the start of each trial, releases the counter
from its clear after 7 ref_clk cycles, opens the window from cycle 16 to cycle
143 and reads the count at cycle 147. Each window therefore opens 15 cycles
after a code change and at least 18 after a release. The timing of one
calibration is given below.

.. list-table::
   :header-rows: 1
   :widths: 46 24 30

   * - Interval
     - ref_clk cycles
     - Time at 32 MHz
   * - Code change to window open
     - 15
     - 469 ns
   * - Count window
     - 128
     - 4.0 us
   * - One trial
     - 147
     - 4.59 us
   * - cal_start to cal_done, six trials
     - 886
     - 27.7 us

The tank settles well inside the 469 ns before a window opens. After a code
step the bank's capacitance is within 0.05 LSB of its settled value in 40 to
82 ns across the corners (bank_recovery on the drawn bank, every bit switched
at once), and the whole macro's frequency is within 0.3 MHz of its steady
value 17 to 37 ns after the steps from 32 to 16 and from 18 to 17 at ss_hot
and ss_cold. When the window opens it is 0.04 to 0.09 MHz above the steady
value. After a release at ss_cold the frequency is within 0.3 MHz from 81 ns
on and 0.09 MHz above the steady value when the first window opens. These
macro figures come from whole-macro runs on the extracted core outside CI,
recorded in doc/mode_changes.rst.

The count resolves 1 MHz, well under the bank's step, so the calibrated error
is set mainly by half a step and the steps' nonlinearity. The calibrated_freq
rows judge it on the model.

7. Power-down and wake-up
=========================

7.1 Power-down
--------------

When pd is asserted, every block stops drawing current:

- The tail's slices are switched off and the mirror gate is clamped to vss.
- A PMOS pulls the tail node to vdd, so the 10 pF tail capacitor can't keep
  charging through the pair's subthreshold current.
- The buffer's tail switch opens.
- The divider's input inverters are clamped to vdd and its TSPC stages are
  held in reset, so div4 is driven low and every node is static.
- The bank holds its code. A header opens its bias dividers' supply, so
  every off bit's bias line falls to vss through its lower resistor.
- The radio switches the reference current off at iref.
- The band-select logic's clock gates stop ref_clk and div4, and a footer
  switch opens the search block's ground. Only the hold block, with the
  code, busy and cal_done, stays powered.

The pd_current row bounds the supply current in this state, summed over every
pin at code 63.

7.2 Wake-up
-----------

The logic keeps its finished code on the bank through power-down, and the
radio then releases pd. The search block's footer closes at once, and awake
holds the block in reset until the second gated ref_clk edge, so it starts
from a known state whatever its supply did while it was off. For a short time after the release, a boost steers
the reference current into a small copy of the mirror diode, whose fast
mirror charges the slice gates while their voltage stays near its final
value. The tail first discharges its
capacitor from vdd, while the tank's 50 uV imbalance, set as charge at the
release, decays with a time constant of about 1 ns; the oscillation then grows
from what is left of it to its settled amplitude, from 8 ns after the release
at tt and 18 ns at ss_hot (|run|). The wakeup row is the time from the release to 80%
of the amplitude settled between 150 and 200 ns, and the divider_start row the
time from the release to a steady div4.

A calibration that is started after the release waits its 8 ref_clk cycles,
250 ns, before the first count window, which is longer than the divider_start
limit. div4 is therefore running when counting begins.

.. figure:: datasheet_startup.png

   Envelope of the differential tank voltage after the release at code 32, at
   the five corners. The dotted lines give each corner's settled level, the
   markers the point at which the envelope reaches 80% of it, and the dashed
   line the wakeup limit. From the |run|.

8. Layout
=========

The core is drawn by layout/core.py with layout/tail.py and layout/bank.py,
which read the device sizes and instance lists from circuits/, so layout and
schematic can't drift. The coil is placed outside the drawn core.

.. figure:: core_layout.png

   Drawn pair, tail and bank at one scale, generated by layout/plot.py from
   build/layout/pair.gds, tail.gds and bank.gds (``make core-plot``).
