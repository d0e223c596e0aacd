Chain budget of the transmit baseband
=====================================

The test radio's transmit baseband runs dac10, a second-order active-RC low-pass filter, a VGA and a
50 ohm buffer, in the order of the bidirectional-transceiver thesis ("A 5G mmW bidirectional
integrated transmitter in a hybrid and digital beamforming system", section 2.1.1.1 "Power budget").
This study splits the error that the chain may add between those blocks, sets dac10's rows against
its share, finds the filter order that the DAC's images need and derives the rows of the two
phase-2 DACs. The thesis' 22 nm figures are context only. We take its method and a few of its
signal levels.

Every figure below comes from one command, run on commit 00d07cd.

.. code-block:: sh

   python3 -m dacsizer chain specs/tx_chain.toml

The chain file ``specs/tx_chain.toml`` holds the inputs of the study, each with its reason. The
command reads dac10's specification and locked limits and the process table through it, and
prints the tables below. ``dacsizer/chain.py`` computes them.

Method
------

We budget error power, not error amplitude. An error vector of rms size EVM against the signal
leaves a signal-to-error ratio of 1/EVM^2, and errors that do not correlate add in power. Each
block gets a share of the baseband's allowed error power, and what the shares leave is margin.

Noise is cascaded as the thesis does in section 2.1.1.2 "Noise budget", by the Friis formula
(its equation 5), with the thermal noise of dac10's two 50 ohm loads as the source and the noise
factors referred to 290 K. Each of I and Q is one real signal, so its noise counts from DC to the
band edge. Every other error, quantisation, INL, ripple and distortion, is taken
relative to the signal where it arises. Gain moves signal and error together, so those errors add
in power wherever they sit in the chain. A block's share pays first for its noise, and the rest is
what its own signal-borne error may reach.

The inputs
----------

.. list-table::
   :header-rows: 1

   * - input
     - value
     - reason
   * - channel
     - 10 MHz, so I and Q each reach 5 MHz
     - our choice for the test radio; the section on images gives the widest channel that
       50 MS/s serves
   * - peak over mean power
     - 9.5 dB
     - the thesis' DAC in section 2.1.1.1, Table 5, whose largest power lies 9.5 dB above its
       mean
   * - transmitter EVM
     - 3 %
     - the level at which the Ka-band thesis ("Ka Band Transmit and Receive RF-Beamformers on 22nm
       FD-SOI Technology for Communication and Radar Systems", section 3.3.3 "Modulated Signal EVM
       Measurements") measures its transmitter with 64-QAM
   * - baseband's part of it
     - half of the error power
     - the mixer, LO and power amplifier get the other half
   * - image rejection
     - 45 dB below the channel, after the filter
     - our target for the buffer's output
   * - the filter's fixed droop
     - 0.5 dB at the band edge
     - the baseband's digital pre-emphasis removes a fixed response, with the hold's sinc droop

The baseband may thus add an error vector of 2.12 %, a signal-to-error ratio of 33.5 dB. dac10's
differential output swings 0.1 V either way of zero, 2 mA into 50 ohm, so a signal whose peaks
reach full scale has a mean power of -19.5 dBm in the 100 ohm between the outputs. Its loads' noise from DC to the 5 MHz band edge lies 81.5 dB below that, and the
filter, VGA and buffer behind it have a noise figure of 21.3 dB by the Friis formula.

Shares
------

.. list-table::
   :header-rows: 1

   * - block
     - gain (dB)
     - NF (dB)
     - share
     - its noise under the signal (dB)
     - what the rest of its share allows
   * - dac10
     -
     -
     - 0.40
     - 81.5, its loads
     - SNDR 37.4 dB, see below
   * - filter
     - 0
     - 15
     - 0.25
     - 66.6
     - in-band ripple of 0.26 dB peak to peak
   * - VGA, at its highest gain
     - 9.5
     - 20
     - 0.20
     - 61.5
     - distortion 40.5 dB under the signal
   * - buffer
     - 0
     - 15
     - 0.10
     - 76.1
     - distortion 43.5 dB under the signal

The shares leave 0.05 as margin. The gains and noise figures are our first guesses for blocks not
designed yet, and the VGA's gain is its highest, which it has when the DAC runs at its lowest level.

Noise costs almost nothing here. The signal is more than 60 dB above every block's noise, so each
share goes almost whole to the block's own signal-borne error. The filter's ripple is counted as
if no equaliser removed it, which is the pessimistic case for OFDM. A gain that ripples by r dB
peak to peak across the channel has an error of (10^(r/20) - 1) / (2 sqrt 2) rms.

What the DAC must reach
-----------------------

dac10's share of 0.40 asks for an SNDR of at least 37.4 dB in the channel. Its quantisation noise
and its loads' noise take a negligible part of that, so its spurs may reach 37.5 dB under the
signal's mean power. A spur is measured against a full-scale sine, whose power lies 6.5 dB above
that mean (9.5 dB less the sine's 3 dB), so the SFDR that the chain needs is 44.0 dBc.

.. list-table:: dac10's rows against its share
   :header-rows: 1

   * - row
     - limit
     - gives (dB)
     - needs (dB)
     - margin (dB)
     - counted as
   * - resolution
     - 10 bits
     - 62.5
     - 37.4
     - 25.0
     - quantisation noise in the channel
   * - dnl
     - 0.5 LSB
     - 61.5
     - 37.4
     - 24.0
     - the same with every code width anywhere from 0.5 to 1.5 LSB
   * - inl
     - 1 LSB
     - 44.7
     - 37.5
     - 7.2
     - an error of the whole limit at every code, all of it in the channel
   * - sfdr (stretch)
     - 60 dBc
     - 53.5
     - 37.5
     - 16.0
     - the largest spur against the signal's mean power
   * - all rows together
     -
     - 44.6
     - 37.4
     - 7.1
     - quantisation, noise and the larger of the INL and spur errors

Every row leaves margin. The INL row leaves the least, 7.2 dB, and that figure is pessimistic
twice over: a bridge-shaped INL of 1 LSB at its worst code has a much smaller rms over the codes,
and a static nonlinearity puts much of its error outside the channel. The 60 dBc stretch row is
16 dB better than the chain needs, so it gates nothing here either. With dac10 at its rows and every
other block at its allowance, the baseband's EVM is 1.68 %.

Quantisation is taken over the 25 MHz Nyquist zone of 50 MS/s, of which the 5 MHz channel keeps a
fifth. The DNL row spreads the code widths, and widths spread evenly by up to d LSB raise the
quantisation noise by 1 + d^2, the mean cube of a width over its mean, so 0.97 dB at 0.5 LSB.

Images and the update rate
--------------------------

The hold of a DAC at rate fs puts the first image of a tone at the band edge fb at fs - fb, and
its sinc response lowers the edge by 20 log10(sinc(fb/fs)). As section 5.2.1 "Basics" of the
thesis says, the transmit filter's job is to reject these images, not neighbouring channels. We
take a Butterworth response, as the thesis does, with its corner set so that it is 0.5 dB down at
the band edge, and look for the least order that puts the image 45 dB under the edge.

.. list-table::
   :header-rows: 1

   * - rate (MS/s)
     - first image (MHz)
     - sinc droop at 5 MHz (dB)
     - image under the edge before the filter (dB)
     - the filter must give (dB)
     - least order
     - corner (MHz)
     - image after it (dB)
     - widest channel at that order (MHz)
   * - 50
     - 45
     - 0.14
     - 19.1
     - 25.9
     - 2
     - 8.46
     - 48.1
     - 11.1
   * - 100
     - 95
     - 0.04
     - 25.6
     - 19.4
     - 2
     - 8.46
     - 67.6
     - 22.3

At 50 MS/s a second-order filter meets the image with 3.1 dB to spare, and a first-order one
would give 10.4 dB against the 25.9 dB needed. The plan's second-order active-RC filter is
therefore enough, though only just, as the thesis found a second order enough for its own
transmitter. At 50 MS/s it serves a channel of at most 11.1 MHz.

A rate of 100 MS/s moves the image to 95 MHz and deepens the sinc's own rejection of it by
6.5 dB. The same second-order filter then puts the image 67.6 dB down, or it serves a 22.3 MHz
channel. The DAC would pay for that with twice the switching power of its digital part and half
the settling window, 9.5 ns against 19.5 ns.

Levels
------

The thesis' VGA spans 9.5 dB between the mean and the largest DAC power (its section 2.1.1.1,
Table 6), so that the chain's output stays put while the DAC's digital level moves. We keep that
range. Powers are those of the differential voltage in 100 ohm.

.. list-table::
   :header-rows: 1

   * - block
     - gain, DAC at its lowest level (dB)
     - gain, DAC 9.5 dB higher (dB)
     - mean power after it, lowest level (dBm)
     - mean power after it, 9.5 dB higher (dBm)
   * - dac10
     -
     -
     - -19.5
     - -10.0
   * - filter
     - 0
     - 0
     - -19.5
     - -10.0
   * - VGA
     - 9.5
     - 0
     - -10.0
     - -10.0
   * - buffer
     - 0
     - 0
     - -10.0
     - -10.0

Rows of the phase-2 DACs
------------------------

**String DAC of the VGA.** The VGA must span the 9.5 dB of back-off, the spread of dac10's output
at its corners and the full scale's tolerance. dac10's current is fixed by IREF, so its output
voltage follows its loads, 63.35 ohm at ss_hot against 41.15 ohm at ff_cold, a spread of 3.75 dB.
The full-scale row allows 1.8 to 2.2 mA, 1.74 dB more. That makes 14.99 dB, 30 steps of 0.5 dB,
the step of the thesis' receive VGA (its section 5.1.3.1, Table 25), which 5 bits cover with
15.5 dB.

**Bias-trim DAC.** The radio's bias generator makes the bias currents of the filter's and the
VGA's op-amps as a voltage across a kit poly resistor, so they fall as the sheet resistance rises.
The process table holds the sheet resistance of the generic poly at the three corners, 39.74,
48.2 and 60.91 ohm at ff_cold, tt and ss_hot. To bring the current back to its typical value at
every corner, the trim must multiply it by anything from 0.8245 to 1.2637. Over that range 6 bits
give a step of 0.697 %, and 6 bits are also the fewest that keep the step within 1 %, the over-bias
that we accept after trimming. The trim leaves the op-amps' own spread of gm/ID at a fixed current
to their design.

.. list-table::
   :header-rows: 1

   * - DAC
     - row
     - limit
     - unit
     - reason
   * - vgastring
     - bits
     - 5
     - bits
     - 30 steps of 0.5 dB span the VGA's 14.99 dB
   * - vgastring
     - monotonic
     - yes
     -
     - a higher code must never lower the gain, since the gain is stepped one code at a time
   * - vgastring
     - dnl
     - 0.5 max
     - LSB
     - each step lies between 0.25 and 0.75 dB
   * - vgastring
     - inl
     - 0.5 max
     - LSB
     - the gain lands within 0.25 dB of its code's value, nearer it than any other code's
   * - vgastring
     - settling
     - 1 max
     - us
     - a gain change lands between OFDM symbols and must be over within a few microseconds of
       cyclic prefix
   * - trim6
     - bits
     - 6
     - bits
     - 6 bits are the fewest with a step of at most 1 % over the range
   * - trim6
     - range_low
     - 0.824 max
     - of typical
     - restores the bias where the poly sheet resistance is lowest
   * - trim6
     - range_high
     - 1.264 min
     - of typical
     - restores the bias where the poly sheet resistance is highest
   * - trim6
     - step
     - 1 max
     - %
     - the trimmed bias is at most one step above what the op-amps need
   * - trim6
     - monotonic
     - yes
     -
     - the power-up search walks the codes and stops at the first that is enough
   * - trim6
     - dnl
     - 0.4 max
     - LSB
     - the largest step, 1.4 times the nominal 0.697 %, stays within the step row

These rows are ready to be written into the two specifications. They are not locked yet, and
both DACs stay open in ``signoff/pending``. No limit of dac10 changes.

What the study leaves out
-------------------------

- The unit sources' own channel noise. With gm/ID near 2.7/V at 1.955 uA and a noise factor of
  2/3, the 1023 units add about a tenth to the two loads' noise current, 0.4 dB on a figure that
  lies 81.5 dB under the signal.
- Clipping of the OFDM signal at full scale, which the 9.5 dB of peak over mean is taken to avoid.
- Where spurs and distortion fall. They are all counted inside the channel, so the figures above
  are pessimistic.
- The VGA's and buffer's distortion as a function of level. Their rows are a single figure at the
  highest gain.

Tests
-----

``tests/test_chain.py`` checks each kind of figure against a hand calculation at one point: the
Friis formula of two stages in both orders, the sinc droop at a quarter of the rate, the EVM of a
30 dB signal-to-error ratio, the quantisation of a full-scale sine over the Nyquist zone against
6.02 N + 1.76 dB, the DNL's 0.97 dB at 0.5 LSB, the Butterworth's 3 dB at its corner, the ripple's
error at 0.5 dB and the spread and trim range with their values in both orders. It checks that a
garbled, missing or empty chain file, a block with a negative gain in linear units, shares that
add up to just over 1, a channel as wide as the rate allows and a limits file without the INL row
are each refused in one line.
