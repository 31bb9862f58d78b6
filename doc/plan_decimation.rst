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
     - the modulator's output, which changes after clk's rising edge by a delay that is not characterized and is longest at ss_cold and ss_hot, and is captured on the falling edge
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

Every register runs on clk. The bitstream is captured on the falling edge, half a period from the quantizer's change after the rising edge. A phase counter of 7 bits, held at zero while the filter is cleared, sets the enables, and one multiplier serves all three FIR stages with the symmetric pairs added before it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Counter values
   * - CIC integrators
     - every clock
   * - CIC combs and the new CIC sample
     - low 4 bits at 0
   * - HB1 line, its even and odd halves
     - low 5 bits at 16 and at 0
   * - HB1 pairs through the multiplier, the centre tap added at the first
     - low 5 bits from 17 to 19
   * - HB2 line, its even and odd halves
     - low 6 bits at 20 and at 52
   * - HB2 pairs through the multiplier
     - low 6 bits from 21 to 26
   * - HB2 word into FIR3's two pending samples
     - low 6 bits at 27
   * - FIR3 pass of 57 pairs and the centre
     - from 92, pausing while a half-band holds the multiplier, with three clocks to spare in 128

FIR3's line is two rings of 57 samples that only rotate, the newer half read from old to new and the older half from new to old, so each step meets a symmetric pair at fixed registers, with no multiplexer across the line. A pass takes its two pending samples into the newer ring as it reads them and hands the two that leave it on to the older ring. Each stage reads its line only between the writes of the stage before.

Each half-band's word i takes its input samples up to sample 2i, and FIR3's word i up to sample 2i + 1, so word i takes the bits up to bit 128 i + 79 and its strobe comes 83 clocks after that bit. The filter runs while cal_done is high and its own reset, released two clocks after the pin by a synchroniser like the controller's, is low. Otherwise every register, the word included, is cleared and word_valid is low, so cal_done falling or reset in the middle of a word drops that word. The first bit taken is the one captured before the first rising edge that sees the filter running. Word 64 is the first whose every tap lies after that bit, so the first strobe comes 8354 clocks (3.263 ms) after it, and a word every 128 clocks after that. The filter is linear in phase with a group delay of 4110 clocks, so a word shows its input 4193 clocks (1.638 ms) after the middle of the bits that it weighs.

Reference and checks
--------------------

``decimation/reference.py`` computes the same integers stage by stage from the same coefficients, and ``decimation/design.py`` designs the coefficients and gives the whole filter's ripple and rejection from the committed ones. The reference's tests run a known tone, a step, full-scale ones and zeros, an unequal pair of levels in both orders, the bitstreams that drive a word to the filter's L1 norm in both polarities, tones at 31 kHz, 71 kHz and 151 kHz that fold onto 9 kHz, and a garbled bitstream and coefficient file, which must fail. ``benches/decimator_bench.sv`` runs the RTL in Icarus from a file of reset, cal_done and bit for each clock and lists every word that differs from the reference's. ``decimation/bench.py`` feeds it the model's bitstreams at -60 dBFS, at -4 dBFS with two seeds and without noise, and at +0.85 and -0.85 of full scale, the patterns above, and a record in which cal_done falls in the middle of a word, reset is released while cal_done is high and reset comes in the middle of a word. From the same words it gives the SNDR over DC to 9 kHz beside the bitstream's own, read by ``measure/sndr.py`` on records of 2^21 bits and 2^14 words. Any unknown output after reset counts as a failure. The filter goes through the stock OpenROAD flow on sky130_fd_sc_hd with the controller as one digital top (``make flow-digital``), at the slow and fast corners with a 5 % derate, as a recorded run outside CI, since its routing takes more CPU time than CI has left.
