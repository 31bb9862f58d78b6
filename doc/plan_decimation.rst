Decimation filter
=================

This plan adds a decimation filter beside the controller. It turns the bitstream at 2.56 MHz into signed words at 20 kS/s, a decimation by 128, and needs no change to the analog part. It is synthesisable SystemVerilog on the main clock with enables and no derived clock.

Requirements
------------

The words carry DC to 9 kHz with a ripple of at most 0.05 dB and reject every input from 11 kHz up to the modulator's clock by at least 90 dB before it aliases into the band. Inputs within 11 kHz of the clock frequency alias to DC in the modulator's own sampling and are not the filter's to reject. The latency is fixed and stated. A valid strobe marks each word. Words start only after cal_done, once the filter has flushed what it held before. The SNDR of the words lies within 0.5 dB of the bitstream's own SNDR in the same band, DC to 9 kHz, the band that the words carry. Above 9 kHz the words' response falls towards the stopband, so over DC to 10 kHz their SNDR would lie up to 0.7 dB above the bitstream's with a correct filter.

Stages
------

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 40

   * - Stage
     - Rates
     - Taps
     - Multiplies a word
     - Job
   * - CIC
     - 2.56 MHz to 160 kS/s
     - order 4, R = 16
     - none
     - rejects the images of the band around multiples of 160 kHz, by 90.6 dB at 160 kHz - 11 kHz
   * - HB1
     - 160 kS/s to 80 kS/s
     - 11, half-band
     - 4
     - rejects 69 kHz to 91 kHz
   * - HB2
     - 80 kS/s to 40 kS/s
     - 23, half-band
     - 7
     - rejects 29 kHz to 51 kHz
   * - FIR3
     - 40 kS/s to 20 kS/s
     - 115, symmetric
     - 58
     - sets the band edge, 9 kHz to 11 kHz, and corrects the droop of the stages before it

The CIC of order 4 by 16 is chosen over one of order 3 by 32. An input at 80 kHz - 9 kHz folds straight onto 9 kHz at 80 kS/s, and a CIC of order 3 by 32 attenuates it by only 54 dB, where order 5 would be needed for 90 dB. Order 4 by 16 attenuates its nearest folding band, 149 kHz to 171 kHz, by at least 90.6 dB, and its droop at 9 kHz is 0.18 dB against 0.91 dB for order 5 by 32.

Both half-bands hold their passband flat to 11 kHz rather than 9 kHz. A half-band's response at fs/2 - f is one less its response at f. An input at 31 kHz lands on 9 kHz at 40 kS/s, in FIR3's passband, and inputs from 29 kHz to 31 kHz land in FIR3's transition, so HB2 alone must reject them, which takes its flatness out to 11 kHz. The half-bands are designed by a weighted least-squares fit of their odd taps to a flat passband, and FIR3 by a weighted least-squares fit, with iterated weights, to the inverse of the CIC's, HB1's and HB2's response over DC to 9 kHz and to zero from 11 kHz to 20 kHz. The design script writes the coefficients once, and the RTL and the reference read the same integers.

With coefficients rounded to 20 fractional bits the whole chain has a passband ripple of 0.022 dB over DC to 9 kHz and a rejection of at least 96.0 dB from 11 kHz to 2.549 MHz, on a grid of 160,000 frequencies (numpy during the design of this plan). Rounded to 18 bits the rejection falls to 91.0 dB and to 16 bits to 79.6 dB.

Word widths
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Signal
     - Width
     - Reason
   * - bit into the CIC
     - 2, signed
     - a one is +1 and a zero is -1
   * - CIC integrators and combs
     - 18, signed, wrapping
     - growth N log2 R = 16 bits over the 2-bit input. The output lies in -65536 to 65536, full scale being 65536, and wrapping arithmetic gives the exact output as long as the output fits
   * - data between the FIR stages
     - 21, signed
     - full scale is 2^18, and two guard bits hold the overshoot. The product of the three stages' L1 norms is 1.21 x 1.38 x 2.04 = 3.42, so no input, however shaped, drives a stage's output past 4 times full scale
   * - coefficients
     - 21, signed
     - 20 fractional bits, which keep 96 dB of rejection against the 90 dB needed
   * - accumulators
     - 44, signed
     - each partial sum is bounded by the stage's L1 norm times the largest sample and the coefficient scale, under 2.04 x 2^20 x 2^20, which needs 43 bits with the sign
   * - output word
     - 24, signed
     - full scale is 2^21, with the same two guard bits, rounded half up from the accumulator

Each FIR stage rounds its accumulator to its output width by adding half an output step and shifting right, so the reference can repeat it exactly. The quantization of 21-bit data at each stage adds noise about 110 dB below a full-scale sine in the band, against the modulator's peak SNDR of about 83 dB.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - the modulator's clock, 2.56 MHz
   * - reset
     - in
     - 1
     - active high, asynchronous assert and synchronous release, as the controller's
   * - cal_done
     - in
     - 1
     - the controller's output, high while a code is held and the modulator converts. It also rises at the release of reset when the override loads a code
   * - bitstream
     - in
     - 1
     - the modulator's output, which changes within 10 ns of clk's rising edge and is captured on the falling edge, half a period from either change
   * - word
     - out
     - 24
     - signed word, full scale 2^21
   * - word_valid
     - out
     - 1
     - high for one clock when a new word is on word

Timing and start
----------------

Every register runs on clk. A phase counter of 7 bits, cleared while cal_done is low, sets the enables. The CIC's integrators run every clock and its combs when the low 4 bits of the counter are zero. HB1 starts a word every 32 clocks, HB2 every 64 and FIR3 every 128, each with one multiplier and one accumulator that runs through the stage's symmetric pairs, pre-added, one pair a clock. FIR3 needs 58 of its 128 clocks, and each stage's new word is ready before the next stage's schedule reads it.

While reset is high or cal_done is low, every delay line, integrator, comb and accumulator is held at zero and word_valid stays low. When cal_done rises, the counter starts from zero and the filter takes the first bit on that clock. The words' support is 8221 clocks long (61 for the CIC, 10 HB1 samples of 16 clocks, 22 HB2 samples of 32 and 114 FIR3 samples of 64), so the first 65 word instants after cal_done are computed and not marked valid, and every word marked valid depends on bits after cal_done alone. cal_done falling, as at a reset, clears the filter again at once.

The filter is linear in phase. Its group delay is 30 clocks in the CIC, 5 HB1 samples (80 clocks), 11 HB2 samples (352 clocks) and 57 FIR3 samples (3648 clocks), 4110 clocks or 1.606 ms in all, to which the schedule adds a fixed number of clocks that the bench states from the RTL.

Reference and checks
--------------------

A fixed-point reference in numpy computes the same integers stage by stage from the same coefficients. Its tests run a known tone, a step, full-scale ones and full-scale zeros, an unequal pair of bitstreams in both orders, and a missing or garbled input, which must fail. A self-checking bench runs the RTL in Icarus on the model's bitstreams at -60 dBFS, at the peak amplitude and at +0.85 and -0.85 of full scale, and on those patterns, and lists every word that differs from the reference, which must be none. From the same words it gives the SNDR of the decimated output beside the bitstream's own SNDR in the same band, read by ``measure/sndr.py``. A reset test fails on any unknown output. The filter goes through the stock OpenROAD flow on sky130_fd_sc_hd at the slow and fast corners with a 5 % derate.
