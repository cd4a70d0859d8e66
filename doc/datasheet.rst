guasar datasheet
================

guasar is a 10-bit, 1 MS/s differential successive-approximation ADC hard macro in SKY130 (sky130A). It digitises
the slow analog readings of an optical-transceiver chip's diagnostics monitor, such as laser bias, received optical
power, temperature and supply, in short bursts, and it is powered down between them. It needs no trim.

Each input is sampled onto the top plates of its capacitor DAC by a gate-bootstrapped switch. Each side's DAC is
split into two equal halves of 128 units of the kit's cap_mim_m3_1. During sampling the high half sits on vref and
the low half on ground, and the conversion steps both through vcm, so the comparator's input common mode shifts by
at most one LSB until the last decision. A PMOS-input dynamic latch behind two auto-zeroed preamplifier stages
makes the decisions, and a synchronous sequencer runs the conversion and the wake-up from power-down.

Block diagram
-------------

::

     vinp --[bootstrapped switch]-- topp --+------------------------+
                                           |                        |
               DAC P, 2 x 128 units <-- 16 drivers            +-----+------------------+
                                                              | comparator             |
     vinn --[bootstrapped switch]-- topn --+----------------->| isolation, auto-zero,  |-- cmp --+
                                           |                  | two PMOS stages, latch |         |
               DAC N, 2 x 128 units <-- 16 drivers            +------------------------+         |
                          ^                                                                      |
                          |  drivers: vref, vcm or ground for each group                         |
     vref --+-- divider -- vcm buffer -- vcm                  +------------+                     |
            |                                                 | sequencer  |<-- clk, pd <--------+
     ibias -- bias -- vbp                                     |            |--> dout[9:0], dvalid
                                                              +------------+

Pins
----

============  =========  ===========================================================================
Pin           Direction  Function
============  =========  ===========================================================================
vinp, vinn    input      differential analog input, common mode vref/2
vref          input      reference, 1.2 V; sets the full scale and feeds the DAC drivers and vcm
ibias         input      bias current, 5 uA sourced into the pin from avdd
clk           input      conversion clock, 16 MHz, high for 45 to 55% of the period
pd            input      power-down, active high, asynchronous
dout[9:0]     output     conversion result, offset binary (512 at zero input), valid with dvalid
dvalid        output     high for one clock cycle when dout holds a new result
avdd, avss    supply     analog supply and ground: switches, DAC drivers, comparator, vcm buffer, bias
dvdd, dvss    supply     digital supply and ground: sequencer, clock buffer, output buffers
============  =========  ===========================================================================

Operating conditions
--------------------

==============================  ============  =========  ============  ======
Parameter                       Min           Typ        Max           Unit
==============================  ============  =========  ============  ======
avdd, dvdd                      1.7           1.8        1.9           V
temperature                     -40           27         85            C
vref                                          1.2                      V
vref source impedance                         10                       ohm
input common mode                             vref/2                   V
differential input              -vref                    +vref         V
input source impedance, a side                200                      ohm
clk frequency                                 16                       MHz
clk high time, of the period    45                       55            %
ibias                                         5                        uA
==============================  ============  =========  ============  ======

The typical column is the condition of every simulation in this datasheet. The process corners are tt at 1.8 V
and 27 C, ss at 1.7 V and -40 C with high resistors and capacitors, and ff at 1.9 V and 85 C with low ones.

Electrical characteristics
--------------------------

The figures below come from ``signoff run signoff/guasar.toml`` in the CI run of commit d4f61c1, at the three
corners of the operating conditions: tt (typical column), ss at
1.7 V and -40 C, and ff at 1.9 V and 85 C. Min and max are the extremes over those corners and, where a row says
so, over fixed-seed mismatch samples. The source column says what was simulated: the whole macro on transistors
with the sequencer's RTL co-simulated (schematic with the extracted array), a block's schematic alone, the
real-number model with parameters from block runs at the same corner and sample (model), or the routed sequencer.

=================================================  ========  ========  ========  =====  =================================
Parameter                                          Min       Typ       Max       Unit   Source
=================================================  ========  ========  ========  =====  =================================
resolution                                                   10                  bit
conversion rate, 16 MHz clock                                1                   MS/s
code error, six DC inputs within 95% of full       1         1         1         LSB    schematic with extracted array
scale, untrimmed
SNDR, tone at 499.76 kHz, -0.2 dBFS, 4096          60.76     61.15     61.46     dB     model, nominal and 3 samples a
samples                                                                                 corner
SFDR, same tone                                    81.08     82.79     84.87     dB     model, same runs
ENOB, same tone                                    9.80      9.86      9.92      bit    model, same runs
DNL, worst code                                              0.15      0.21      LSB    model, 16384-conversion ramp
INL, worst code, endpoint line                               0.15      0.15      LSB    model, same ramps
comparator offset, mean and 3 sigma of 30                    0.99      1.85      mV     comparator schematic
samples
comparator input-referred noise, estimate          186       242       319       uV     comparator schematic, .noise
from .noise, with the auto-zero sample                                                  estimate
sampling switch on-resistance, input 0 to vref     32.9      34.6 to   45.2      ohm    switch schematic
                                                             42.6
input capacitance, one side (array)                31.5      36.0      40.8      pF     extracted array, dac_array
                                                                                        configuration
top-plate common-mode shift, first nine            2.10      2.47      3.73      mV     schematic with extracted array
decisions
wake-up, pd release to first valid code            1.3792    1.4414    1.4414    us     schematic with extracted array
avdd current at 1 MS/s                             75.7      80.2      84.1      uA     schematic with extracted array
vref current at 1 MS/s                             20.2      21.3      22.7      uA     schematic with extracted array
sequencer current at 1 MS/s (dvdd)                           34.5                uA     routed sequencer, tt Liberty
total supply and reference current at 1 MS/s                 136.0               uA     sum of the two above
avdd plus vref current in power-down               0.0020    0.0051    0.021     uA     schematic with extracted array
sequencer leakage in power-down, ff at 100 C                           3.44      uW     routed sequencer, Liberty
and 1.95 V
vcm buffer phase margin                            70.9      79.8      87.8      deg    vcm buffer schematic
=================================================  ========  ========  ========  =====  =================================

The SNDR row holds the specification's 56 dB at every corner and sample. The model's comparator is a
preamplifier with the block run's gain, time constant, clip and slew, its drivers move the plates as half an
array moves on transistors, and its sampling switch takes the held error and aperture of a switch run. It agrees
with the transistors within 1 LSB on the six DC codes (agreement bench) and on six conversions of a 468.75 kHz
tone at every corner (dynamic bench). The DNL and INL figures come from a ramp of 15.7 conversions a code without
the model's noise, whose resolution is 0.064 LSB; the widest codes lie next to the major transitions (640 and
895 at tt and ss_cold, 256 at ff_hot). The input at +0.95 of full scale reads 999 against 998 and the one at -0.95 reads 24 against 25 at
every corner, because the top plates' parasitic of about 48 fF while sampling raises the gain by 0.13%. The
comparator's noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient. The plots below come from an earlier model and were not remade for this release.

Timing
------

A conversion takes 16 cycles of clk, so 16 MHz gives 1 MS/s. The sequencer counts cycles 0 to 15. Cycle numbers
below refer to the cycle that a rising edge of clk starts.

==========  =======================================================================================
Cycle       Action
==========  =======================================================================================
15, 0 to 3  track: smp high, both top plates follow their inputs, the comparator is auto-zeroed
4           hold: smp falls at the rising edge that starts cycle 4 and the sample is taken
5 to 14     ten decisions, one on each rising edge of the comparator clock (clk while enabled);
            the DAC drivers switch on the falling edges in between
15          dout and dvalid are updated at the rising edge that starts cycle 15, and tracking of the
            next sample begins at the same edge
==========  =======================================================================================

The result of a sample taken at the start of cycle 4 is therefore on dout 11 cycles later (687.5 ns), and it is
held until the next dvalid. dvalid is high for one cycle of every conversion, also when two codes in a row are equal.

Wake-up. pd is synchronised to clk by two registers. After the release the sequencer waits five cycles for the
bias, vcm and comparator to settle, then tracks the first sample. The first dvalid comes on the 23rd rising edge
of clk after the release (1.4375 us at 16 MHz), and its code is within the specification's 2 LSB.

Power modes
-----------

==============  =======================================================================================
Mode            State
==============  =======================================================================================
power-down      pd high. The bias, the vcm buffer and its divider and the comparator are off, the sequencer
                is held in reset with dout and dvalid low, and the DAC bottom plates rest at their sampling
                levels. Only leakage flows.
active          pd low. The macro converts continuously, one sample every 16 cycles of clk.
==============  =======================================================================================

A burst starts with the release of pd and ends with its assertion. A conversion in progress when pd is asserted
is dropped and gives no dvalid. pd may be released at any phase of clk.

Figures of merit
----------------

The Walden figure of merit is power / (2^ENOB x f_s). At tt the macro takes 144.4 uW from avdd, 25.5 uW from
vref and 62.1 uW for the sequencer from dvdd, 232.0 uW in all, and reaches 9.86 bits at 1 MS/s (model), which gives
249 fJ a conversion step. The table sets these figures beside those of "A 10 bit 1 MS/s SAR ADC with one LSB
common-mode shift energy-efficient switching scheme for image sensor" (section 3, Table 2), whose figures are
simulated in a 180 nm process at 1.5 V.

===================  ==================  ====================
Figure               guasar (tt)         published design
===================  ==================  ====================
process              SKY130, 130 nm      180 nm
supply               1.8 V               1.5 V
sampling rate        1 MS/s              1 MS/s
SNDR                 61.15 dB            60.06 dB
ENOB                 9.86                9.69
DNL                  -0.04 / +0.15 LSB   -0.30 / +0.33 LSB
INL                  -0.11 / +0.15 LSB   -0.20 / +0.36 LSB
power                232.0 uW            10.45 uW
FoM                  249 fJ/step         12.65 fJ/step
===================  ==================  ====================

The comparator's two auto-zeroed preamplifier stages draw about 18 uA of the 80.2 uA on avdd (comparator bench at tt),
and the sequencer runs from a 16 MHz clock with 64 driver controls. The rest of the avdd current has not been broken
down by block. The published design has a dynamic comparator without a preamplifier and no on-chip vcm buffer.

Application notes
-----------------

Source impedance. During tracking each input charges its side's array, about 36 pF at tt, through its source
resistance and the switch's 33 to 45 ohm for 312.5 ns. With the 200 ohm a side that every bench uses, the time
constant is 8.7 ns and the track phase lasts 36 time constants, so a full-scale step settles far below an LSB. A
full-scale step needs 8.3 time constants to settle within a quarter LSB; take them with the ss_cold array, 40.8 pF,
and the switch's highest on-resistance, 45.2 ohm, and leave a margin, because the switch is not fully on for the
whole track phase. A source of 1 kohm a side fails to settle a full-scale step within a quarter LSB at tt and at
ss_cold.
A source that cannot deliver the charge of the array at the start of tracking, such as an amplifier with a slow
output stage, must be buffered by an RC network whose capacitor is large against 36 pF. Near Nyquist the tracking
time constant sets a phase lag, and the on-resistance's dependence on the input adds distortion. The SFDR figures
above are for 200 ohm. By the model's equations a higher source resistance adds only linear lag, because the
distortion comes from the change of the switch's on-resistance with the input, which the source does not change.
No bench runs another source resistance.

Reference decoupling. vref draws 21 uA on average at 1 MS/s, but in pulses of several mA within a few ns of each
falling clock edge, when the drivers move the bottom plates. The benches feed vref through 10 ohm with no further
decoupling, and the driver settling row is met with it (0.0036 LSB at ss_cold, 23.875 ns after the port). A reference with a
higher impedance at 100 MHz must be decoupled close to the pin. The largest step draws about 5.4 pC, so a local
capacitor of 10 nF or more keeps the droop below a quarter LSB even without help from the source. This value is a
hand calculation and has not been simulated.

Input range. The differential full scale is plus and minus vref around a common mode of vref/2, so each input
swings from 0 V to vref (1.2 V). Codes 0 and 1023 are reached beyond full scale, and the output
saturates there.

Plots
-----

.. image:: model_spectrum.png

Spectrum of the real-number model at tt, 16384 samples of a -0.2 dBFS tone in bin 8191 (499.94 kHz), with the
parameters that the model bench's block runs gave at tt in the signoff run of commit e16b1b8, before the lvt vref
switch and the comparator's second-stage change (doc/model_parameters_tt.txt).
It was made by ``make model-spectrum MODEL_PARAMETERS=doc/model_parameters_tt.txt`` and is described in the model
spectrum page. The step in the noise floor near 308 kHz is the quantisation error of a tone this close to Nyquist.

.. image:: model_histogram.png

DNL and INL of the model at tt from a 131072-conversion ramp with the model's noise, same parameters, made by
``make model-histogram MODEL_PARAMETERS=doc/model_parameters_tt.txt``. The steps of the INL at codes 256, 384,
512 and 768 are the extracted array's group errors.

.. image:: conversion.png

The third conversion of the adc bench at tt (input -0.2 of full scale, code 410) in the run of commit e16b1b8, on the
schematics with the extracted array: the top plates, the sampling and comparator clocks, and the bottom plates of
the 64-unit capacitors. Made by scripts/plot_conversion.py from the record that the bench writes.

.. image:: wakeup.png

Wake-up in the same adc bench run of commit e16b1b8: pd, dvalid with the first two codes, the avdd and vref currents averaged over
one clock cycle, and the top plates. The first code is valid 1.438 us after pd is released. Made by
scripts/plot_wakeup.py from the same record.

.. image:: dac_layout.png

The drawn capacitor array of one side: 256 units of 8 x 8 um in a common-centroid placement inside a ring of 68
dummies, 179.6 x 197.1 um, drawn by scripts/dac_layout.py. Every whole-macro figure above uses its extracted
capacitances.
