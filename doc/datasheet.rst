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
each to half an LSB, taking the last comparison five times under a majority
vote. The delta D+ - D- is 64 r, free of the amplifier's and comparator's
offsets. A table maps it to the code k of the 4-bit calibration array on the
second-stage top plates. Code k takes c_k units off a top plate of N, and c_k
comes from the gain steps measured on the extracted array at tt. Because N,
which sets the second-stage step, moves with r, the table takes N = N0 r / r0
at r = delta / 64 and picks the code whose r (N - c_k) / N lies nearest 1. The
code changes only while the second stage tracks.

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
   * - DOUT[9:0], DVALID
     - out
     - code, or the delta in test mode, and its one-cycle strobe
   * - CAL[3:0], CAL_BUSY, CAL_RANGE
     - out
     - mapped code, measurement running, delta outside 67 to 80 or an end
       code of the second stage

Production test mode
--------------------

With TEST high at a conversion boundary the controller runs the two measurement
cycles instead of a conversion and reads the result out. TEST is sampled
through a two-stage synchroniser near the end of each conversion, so it must be
raised at least three cycles before the boundary. Held high, it starts a new
pair after every pair, and no conversions run. The tester therefore lowers TEST
once the pair has started and reads the result after it.

.. list-table::
   :header-rows: 1

   * - Output
     - In test mode
   * - DOUT[6:0]
     - delta D+ - D- in half-LSB counts, offset-free, 64 r (67 to 80 in range)
   * - DOUT[9:7]
     - 0
   * - DVALID
     - high for one cycle when DOUT carries the delta, once a pair
   * - CAL[3:0]
     - the code that the table maps the delta to
   * - CAL_RANGE
     - delta outside 67 to 80, or D+ or D- at an end code of the second stage
   * - CAL_BUSY
     - high from the request until the first conversion with the new code

While FORCE_EN is high, the code applied to the calibration array (CODE) is
FORCE instead of CAL. The controller registers it at cycle 7 of a conversion,
so it changes only while the second stage tracks, and only in conversions. CAL
keeps showing the mapped code, so the tester can read the measured code and
apply another one to check the array's steps.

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

Design values
-------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Stage-1 unit
     - 4 x 4 um cap_mim_m3_1, 64 units a side
   * - Full scale
     - plus or minus 0.5 a1 V differential, a1 = 0.973 at tt
   * - Residue amplifier
     - folded cascode, input pair 192/0.2 um, Cos 4.4 pF, Cf 16 units
   * - Stage-2 unit
     - 2 x 2 um cap_mim_m3_1, also the calibration unit
   * - Stage-2 scaling capacitor Cvd
     - 20 units a side
   * - Stage-2 top plate N at code 0
     - 53.2 units at tt, extracted (calstep), counting what removed groups leave
   * - Gain ratio r at code 0
     - 1.15 at tt, extracted (calibration bench)
   * - Drawn cdac2
     - 16,218 um2, both sides mirrored about one axis
   * - Comparator
     - PMOS-input StrongARM with NAND latch, pair 40/0.7 um

Layout of cdac2
---------------

.. image:: cdac2_layout.png
   :alt: cdac2 as drawn, both sides mirrored about the vertical axis

cdac2 takes 16,218 um2, with the positive side on the right and its mirror image on
the left, so tp and tn see the same wiring. On each side the scaling capacitor Cvd and
the row of calibration groups sit next to the axis, beside the tracking transmission
gates. Each calibration group has one plate under its units, with its switch beside it.
The attenuation capacitor, a column of grounded dummies and the main array with its
bridge form the outer block, ringed by dummies. A grounded bus runs between the
attenuated node ap and the bottom-plate buses, so every main-array group couples to ap
by the same amount a unit. The bottom-plate and reset switches are drawn in a row below
the outer block, and the control rails run along the edges. The picture is made by ``make picture``
(layout/png.py, KLayout) from the GDS that layout/cdac2.py writes.
