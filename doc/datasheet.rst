sigstep datasheet
=================

sigstep is a 10-bit, 1 MS/s two-step SAR converter in SKY130 for on-die voltage
and temperature telemetry. It measures and corrects its own inter-stage gain in
two conversion cycles.

Operation
---------

A conversion takes 20 cycles of the 20 MHz clock. The first stage samples the
input on the top plates of a 64-unit MIM array per side for two cycles, then
makes six comparisons with merged-capacitor switching and leaves a residue
within half a first-stage LSB. For three cycles the top plates are joined to the
summing nodes of the residue amplifier, which moves their charge onto a
feedback capacitor of 16 units and so gives a gain of 4. The second-stage top
plates track the amplifier output, and the second stage then makes six
comparisons with steps of 8, 8, 4, 2 and 1 q. The repeated 8 q step is the
overlap bit, which absorbs first-stage errors of up to 12 q. The output is
D = 16 D1 + D2 - 16, clipped to 0 to 1023.

The amplifier stores its offset on a capacitor in series with each input while
it rests in unity gain, with the summing nodes held at VCM. Its input pair
therefore sits near 0.5 V in both phases, and its offset reaches the second
stage once, not amplified.

After reset, and on CAL_REQ, the converter measures its inter-stage gain ratio
r. The first-stage top plates are reset to VCM, and the unit capacitor C0 steps
from one reference to the other, which puts plus one first-stage LSB on the
residue (D+ cycle) and then minus one (D- cycle). The second stage resolves
each to a quarter of an LSB. After its six usual comparisons it switches a
0.5 q and then a 0.25 q step, and takes the last comparison five times under a
majority vote. The delta D+ - D- is 128 r in quarter counts. The subtraction
removes the static offsets of the amplifier and the comparator, but not a kick
of the comparator that changes with the bottom-plate pattern, because D+ and
D- end on opposite patterns (see the count error below). A table maps it to the code k of the
4-bit calibration array on the second-stage top plates. Code k takes c_k units
off a top plate of N, and c_k comes from the gain steps measured on the
extracted array at tt. Because N, which sets the second-stage step, moves with
r, the table takes N = N0 r / r0 at r = delta / 128 and picks the code whose
r (N - c_k) / N lies nearest 1. The code changes only while the second stage
tracks.

A measurement cycle lasts 20 clock cycles like a conversion:

.. list-table::
   :header-rows: 1

   * - Cycles
     - Measurement cycle
   * - 0 to 2
     - first-stage top plates reset, C0 steps at the end of cycle 2
   * - 3 to 5
     - amplify, second stage tracks
   * - 6 to 11
     - second-stage comparisons down to the 0.5 q step (D2)
   * - 12
     - half-LSB comparison, switches the 0.25 q step
   * - 13 to 17
     - quarter-LSB comparison, five times under a majority vote
   * - 18
     - code taken, Q = 4 D2 + 2 h + vote (0 to 191)

Conversions keep their own timing, with the 0.5 q and 0.25 q steps left at VCM.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA, VDDD, VSSD
     - supply
     - analog and logic supplies, 1.62 to 1.98 V
   * - VINP, VINN
     - in
     - differential input, each 0 to 0.5 V, common mode 0.25 V
   * - VREFP, VCM, VREFN
     - in
     - references of 0.5 V, 0.25 V and 0 V
   * - IBIAS
     - in
     - 2 uA bias current into the IP
   * - CLK, RST_N
     - in
     - 20 MHz clock, asynchronous reset (low)
   * - CAL_REQ, TEST, FORCE_EN, FORCE[3:0]
     - in
     - calibration request, production test mode, forced calibration code
   * - CAL_AVG
     - in
     - averaged calibration, sampled where a calibration run starts
   * - DOUT[9:0], DVALID
     - out
     - code, or the delta in test mode, and its one-cycle strobe
   * - CAL[3:0], CAL_BUSY, CAL_RANGE
     - out
     - mapped code, measurement running, delta outside 134 to 160 quarter
       counts or an end code of the second stage

Averaged calibration
--------------------

With CAL_AVG high where a calibration run starts, the run makes eight
measurement pairs back to back instead of one and maps the rounded mean of
their deltas, (sum + 4) / 8. A pair whose D- exceeds its D+ counts as zero.
CAL_RANGE is raised when any pair would raise it. CAL_AVG passes through a
two-stage synchroniser like TEST and is sampled only at that boundary, so a
change during a run takes effect at the next run. CAL_BUSY stays high through
the whole run, about 16 us, and CAL changes once, at its end.

Production test mode
--------------------

With TEST high at a conversion boundary the controller runs a calibration
instead of a conversion and reads the result out, once at the end of the run
in either mode. TEST is sampled through a two-stage synchroniser near the end
of each conversion, so it must be raised at least three cycles before the
boundary. Held high, it starts a new run after every run, and no conversions
run. The tester therefore lowers TEST once the run has started and reads the
result after it.

.. list-table::
   :header-rows: 1

   * - Output
     - In test mode
   * - DOUT[6:0]
     - delta D+ - D- in half-LSB counts, 64 r (67 to 80 in range), whole part,
       or the mean of an averaged run
   * - DOUT[7]
     - the quarter count of the delta, as a fraction bit
   * - DOUT[9:8]
     - 0
   * - DVALID
     - high for one cycle, the last of the run's last D- cycle, when DOUT
       carries the delta
   * - CAL[3:0]
     - the code that the table maps the delta to
   * - CAL_RANGE
     - delta outside 134 to 160 quarter counts (67 to 80 half counts) in any
       pair, or D+ or D- at an end code of the second stage
   * - CAL_BUSY
     - high from the request until the first conversion with the new code

While FORCE_EN is high, the code applied to the calibration array (CODE) is
FORCE instead of CAL. The controller samples FORCE_EN and FORCE together at
the ends of cycles 17 and 18 of every conversion or measurement cycle and takes
them at the boundary only when both samples agree, so pins that move at a
sampling edge give the old code or the new one, never a mix. The word taken
is applied at cycle 7 of the next conversion, so CODE changes only while the
second stage tracks, and only in conversions. FORCE_EN and FORCE must
therefore be set before the end of cycle 17 of the conversion or measurement
cycle before the one that is to use them. CAL keeps showing the mapped code, so the tester can
read the measured code and apply another one to check the array's steps.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Process
     - every corner of the kit (tt, ss, ff, with resistors and capacitors at their own corners)
   * - Supplies VDDA, VDDD
     - 1.62 V to 1.98 V
   * - Temperature
     - 0 C to 110 C
   * - Clock
     - 20 MHz, 20 cycles a conversion
   * - References
     - VREFP 0.5 V, VCM 0.25 V, VREFN 0 V, each from 50 ohm with 100 pF at the pin
   * - Bias
     - 2 uA into IBIAS

Electrical characteristics
--------------------------

Figures come from the clean-clone CI run of commit 1e24416 (``signoff run
signoff/sigstep.toml``), at the corners tt (1.8 V, 27 C), ss (1.62 V, 0 C,
resistors and capacitors high) and ff (1.98 V, 110 C, low). "Extracted" means
cdac2 extracted from its layout with the other blocks from their schematics,
"routed" the controller as the OpenROAD flow routed it, and "model" the Python
model on block simulations made at the corner in the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 12 12 12

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Residual gain error after calibration (delta, code)
     - within 2.5%
     - +0.54% (73.5, 7)
     - -0.93% (71.5, 6)
     - +1.10% (76.0, 9)
     - extracted
   * - Same at ss, 1.62 V, 110 C
     - within 2.5%
     -
     - +0.72% (70.5, 5)
     -
     - extracted
   * - Residual gain error, 20 mismatch draws
     - within 2.5%
     - -1.05% to +1.11%
     -
     - -0.84% to +1.32%
     - extracted
   * - Gain ratio r at code 0
     - 1.05 to 1.25 (plan)
     - 1.146
     - 1.110
     - 1.192
     - extracted
   * - Calibration step, 15 steps, monotonic
     - 1.5% to 3.0%
     - 1.78% to 2.43%
     - 1.85% to 2.55%
     - 1.70% to 2.29%
     - extracted
   * - Amplifier settling to 0.5%
     - at most 120 ns
     - 71.9 ns
     - 84.0 ns (105.1 ns at 110 C)
     - 72.6 ns
     - extracted
   * - Amplifier closed-loop gain
     - 4.05 to 4.17
     - 4.143
     - 4.132
     - 4.154
     - extracted
   * - Phase margin, differential, amplify and reset
     - at least 60 deg
     - 89.5 and 93.2 deg
     - 95.2 and 96.8 deg
     - 87.3 and 90.8 deg
     - extracted
   * - Phase margin, common mode, amplify and reset
     - at least 60 deg
     - 73.2 and 83.3 deg
     - 76.2 and 89.9 deg
     - 72.8 and 81.7 deg
     - extracted
   * - Amplifier DC gain, unity-gain bandwidth
     -
     - 71.3 dB, 12.9 MHz
     - 72.9 dB, 12.2 MHz
     - 66.2 dB, 12.2 MHz
     - extracted
   * - Amplifier tail Vds in reset
     - at least 0.15 V
     - 0.49 V
     - 0.22 V
     - 0.88 V
     - extracted
   * - Amplifier offset at the stage-2 input, 20 draws, mean less and plus 3 sigma
     - within 7.5 mV
     - -4.70 and +4.51 mV
     -
     -
     - extracted
   * - Stage-2 comparator offset in place, 20 draws, sigma
     - at most 2.5 mV
     - 1.43 mV
     -
     -
     - extracted
   * - Code error after calibration, four DC inputs
     - within 1.0 LSB (tt), 1.5 LSB
     - -0.52 to +0.61 LSB
     - -0.55 to +0.60 LSB
     - -0.55 to +0.21 LSB
     - extracted
   * - Same with inputs past full scale, ss, 1.62 V, 110 C
     - within 1.5 LSB
     -
     - -0.57 to +0.57 LSB
     -
     - extracted
   * - Conversion offset before trim (reported, binds nothing)
     -
     - -0.54 LSB
     - -0.52 LSB
     - -0.32 LSB
     - extracted
   * - SNDR, coherent sine at -0.09 dBFS, 4096 samples, 20 draws
     - at least 57 dB (59 dB stretch)
     -
     - 60.49 dB worst, 60.88 dB median
     -
     - model
   * - DNL, 20 draws
     - within 0.7 LSB
     -
     - -0.21 to +0.37 LSB
     -
     - model
   * - INL, 20 draws
     -
     -
     - -0.27 to +0.24 LSB
     -
     - model
   * - Delta code of the model less that of the transistors (half-LSB counts)
     - within 2 counts
     - 0 (73.5 and 73.5)
     - 0 (71.5 and 71.5)
     - +0.5 (76.5 and 76.0)
     - model, extracted
   * - Count error of the calibration, delta less 64 r from node voltages
     - within 0.75 count
     - +0.13
     - +0.44
     - -0.29 (-0.70 to +0.15 in 20 draws)
     - extracted
   * - Residual of 1000 noisy calibrations of each of 20 draws, two-cycle and eight pairs
     - within 2.5% (eight pairs)
     -
     - -3.61% to +3.87%, and -1.56% to +1.45%
     -
     - model
   * - Power at 1 MS/s
     - at most 250 uW
     - 243.9 uW
     -
     -
     - extracted, routed
   * - Reference power, from the bench (reported apart)
     -
     - 0.27 uW
     -
     -
     - extracted

The power at tt is 181.79 uW for the analog core with its switch drivers,
57.87 uW for the routed controller and 4.18 uW for its clock pin. Measurement
noise a code at the stage-2 input is estimated at 0.43 to 0.47 mV in the
model's 20 draws at ss and 0.54 mV at tt (amplifier and kT/C terms from
benches/noise.sp, the comparator's from .noise after the five-vote majority,
an estimate because ngspice's devices are silent in transient), against the
plan's 0.4 mV. With it the two-cycle calibrations spread: over 1000 noisy
calibrations of each ss draw the residual gain error has a sigma of 0.50% to
1.08%, and up to 1.3% of them pass 2.5%. Eight pairs (CAL_AVG) keep every
one within 2.5%. The comparator's input noise is estimated at 0.17 mV at ss
(model, from .noise).

The controller passes its reference-model bench in Icarus and Verilator with
no failure in 5,182,950 checks and shows no unknown output after reset in
Icarus. Through the stock OpenROAD flow it routes with no violation, with a
worst setup slack of 2.02 ns (slow corner) and hold slack of 0.11 ns (fast
corner) under a 5% derate. The routed block holds 985 cells.

Curves
------

.. image:: linearity.png
   :alt: DNL and INL of the model's worst draw at ss

.. image:: spectrum.png
   :alt: output spectrum of the model's lowest-SNDR draw at ss

.. image:: residual.png
   :alt: residual gain error against r from the model sweep, noiseless at the worse rounding and with noise in both modes

.. image:: calsteps.png
   :alt: the 15 calibration steps of the extracted cdac2 at tt, ss and ff

.. image:: settling.png
   :alt: the amplifier's settling on the largest residue at tt, ss and ff

The plots are made by ``make plots`` (scripts/plots.py) from the output folder
of the CI run named in each title.

Design values
-------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Stage-1 unit
     - 4 x 4 um cap_mim_m3_1, 64 units a side
   * - Full scale
     - plus or minus 0.5 a1 V differential, a1 = 0.962 at tt (C1 over the
       top-plate capacitance of the noise bench)
   * - Residue amplifier
     - folded cascode, input pair 192/0.2 um, Cos 4.4 pF, Cf 16 units
   * - Stage-2 unit
     - 2 x 2 um cap_mim_m3_1, also the calibration unit
   * - Stage-2 scaling capacitor Cvd
     - 17 units a side and one of 1.75 um
   * - Stage-2 bridge and fine steps
     - bridge of 2.57 units in three parts, the 0.5 q unit and a half-size
       0.25 q unit (1.34 um) behind it
   * - Stage-2 top plate N at code 0
     - 56.7 units at tt, extracted (calstep), counting what removed groups leave
   * - Gain ratio r at code 0
     - 1.146 at tt, extracted (calibration bench), r0 of the table
   * - Drawn cdac2
     - 17,028 um2, both sides mirrored about one axis
   * - Comparator
     - PMOS-input StrongARM with NAND latch, pair 40/0.7 um, 17 fF kick
       cancellation onto each input

Layout of cdac2
---------------

.. image:: cdac2_layout.png
   :alt: cdac2 as drawn, both sides mirrored about the vertical axis

cdac2 takes 17,028 um2, with the positive side on the right and its mirror image on
the left, so tp and tn see the same wiring. On each side the scaling capacitor Cvd and
the row of calibration groups sit next to the axis, beside the tracking transmission
gates. Each calibration unit has its own notched plate, clear of the tp links, with one
minimum switch above it, and a group's plates are joined along their lower edge.
The attenuation capacitor, a column of grounded dummies and the main array with its
bridge form the outer block, ringed by dummies. A grounded bus runs between the
attenuated node ap and the bottom-plate buses, so every main-array group couples to ap
by the same amount a unit. The 0.25 q half unit sits above the 0.5 q unit in the outboard
column, beside the bridge. The bottom-plate and reset switches are drawn in a row below
the outer block, and the control rails run along the edges. The picture is made by ``make picture``
(layout/png.py, KLayout) from the GDS that layout/cdac2.py writes.
