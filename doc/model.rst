Real-number model
=================

The model (rtl/model/guasar_model.sv) describes the whole converter in real numbers around the unchanged
sequencer of rtl/sequencer.sv, which makes every decision. Icarus Verilog runs it (``iverilog -g2012``), and
guasar/model.py writes its parameters, compiles it once for each folder and reads its records.

Analog part
-----------

While smp is high each top plate follows its input through the source resistance and the sampling switch into
the side's total capacitance, C_side, the sum of the 16 group capacitances and cap_top. The switch's on-resistance
is interpolated in the switch table at the switch input, which lies between source and top plate in the ratio of
the two resistances. The tracking is integrated in steps of 1 ns, each solved exactly for an input that is
linear over the step, so the signal dependence of Ron appears as distortion of a fast input. The sample is held
at the falling edge of smp, and kT/C noise of rms sqrt(k T / C_side) is added to each side.

After the hold each top plate floats, and its voltage follows from charge conservation:

    V_top(t) = (Q + sum_i C_i V_i(t)) / C_side

where Q is fixed at the hold and V_i is the bottom plate of group i. A bottom plate sits at vref when its r
select is 1, at ground when its g select is 1 and at vcm_v when both are 0. Both at 1 is an error that stops the
run. After a select changes, the plate floats for driver_delay_s and then settles first-order with the time
constant of its new level (driver_tau_vref_s, driver_tau_ground_s or driver_tau_vcm_s), so that whatever has not
settled at a comparator edge is in the decision. The same equations hold while tracking, so the bottom plates'
return to their sampling levels kicks the top plates as it does in the macro.

The comparator evaluates on each rising edge of clk AND cmpen, as clkc does in the macro:

    cmp = (V_topp - V_topn - comparator_offset_v + n > 0)

where n is Gaussian with the rms comparator_noise_v. That noise is an estimate from .noise, because ngspice's
devices are silent in transient, and the model's names and printed text say so. Noise draws come from a seeded
xorshift generator, so a run repeats exactly for a given seed. vcm is held at vcm_v. vcm_tau_s is read and
checked but not used, because the size of the kick on vcm needs the capacitance on that node, which the
parameters do not give. The kick is small by design: at each step one side's group leaves vref for vcm while the
other side's matching group leaves ground for vcm, so the charges that vcm delivers cancel when vcm is vref/2, and
the remainder scales with the vcm error.

The bench (rtl/model/guasar_model_bench.sv) clocks the model at 16 MHz, holds pd until 313 ns as the adc
bench does, and lets the sequencer's own wake-up wait run. Conversions follow every 16 cycles (1 MS/s), and each
dvalid writes one line of the record. The input (rtl/model/model_source.sv) is a function of time that the model
calls at each tracking step: a list of DC levels, each applied half a conversion before it is tracked, a coherent
sine or a slow ramp, all around a common mode of vref/2.

Parameters
----------

The parameter file holds one ``name = value`` a line in SI units, ``#`` starting a comment line. A missing,
repeated, unknown or non-numeric entry stops the runner, as does a negative capacitance, resistance or time
constant, or a switch table that does not rise from 0 to vref.

=======================================  ================================================================
Name                                     Meaning
=======================================  ================================================================
vdd, vref, temp_c                        supply, reference and temperature of the corner
cap_{p,n}_{h,l}1 .. 8                    group capacitances, bottom plate to top plate
cap_p_top, cap_n_top                     rest of each top plate's capacitance to a fixed node
switch_vin_0 .. 8, switch_ron_0 .. 8     sampling switch on-resistance against its input voltage
comparator_offset_v                      input offset, positive when topp must exceed topn to read 1
comparator_noise_v                       input-referred rms noise, an estimate from .noise
driver_tau_vref_s, _ground_s, _vcm_s     bottom-plate settling time constant by target level
driver_delay_s                           select edge to the start of the bottom-plate move
vcm_v, vcm_tau_s                         vcm at rest and its recovery time constant (not used)
source_ohm                               input source resistance of each side
=======================================  ================================================================

tests/cases/model_parameters_nominal.txt is a near-ideal set for development and tests: binary groups of a
133 fF unit, 20 fF on each top plate, a flat 50 ohm switch, no offset, 275 uV of noise and 1 ns drivers.

Records
-------

A record starts with the line ``# guasar model record``, then ``# key = value`` lines in a fixed order for
its kind, then the column names, one line a conversion and the line ``# end``.

=====  =============================================================
Kind   Header keys
=====  =============================================================
sine   kind, samples, cycles, amplitude_v, seed, noise
ramp   kind, samples, start_v, stop_v, seed, noise
dc     kind, samples, seed, noise
=====  =============================================================

The columns are ``index code dout9 dout8 ... dout0 input_v``. input_v is the differential source voltage at
the hold. guasar/record.py reads a record strictly: the title, the header keys and their order, the column
names, the number of fields on every line, the running index, each code against its bits in the order dout9 to
dout0, the declared number of conversions and the end line. A record with swapped columns, reversed bits or
missing lines therefore stops the measurement instead of giving a figure.

Measurements
------------

SNDR, SFDR and ENOB come from the spectrum of a coherent record (guasar/spectrum.py). The tone bin must be
coprime with the record length and below Nyquist, so the record needs no window. The tone is 0.2 dB below full
scale (a full-scale sine spans plus and minus vref differentially, 512 codes of amplitude), which keeps codes 0
and 1023 unused with room for offset and gain error. A record that reaches either end code counts as clipped and
fails. SNDR takes every bin but DC and the tone as noise and distortion, and ENOB is (SNDR - 1.76) / 6.02.

DNL and INL come from the code density of a ramp from 2% beyond negative to 2% beyond positive full scale
(guasar/linearity.py). The model command runs the ramp without the model's noise, so the figures are the static
linearity of the capacitors, offset and settling, and each width is read to 1/16 LSB at 16 hits a code. The ramp
moves 0.15 uV in a conversion, so its tracking step is 4 ns. Codes 1 to 1022 are counted, and their widths are normalised to
their mean, which is the endpoint fit through the first and last transitions. The INL of a code is the offset of
its centre from that line. The worst DNL and INL are printed with their sign. The statistical error of a DNL
value with the noise on (``make model-histogram``) is about sqrt(2 sigma / (sqrt(pi) H)) LSB for H hits a code
and an rms noise of sigma LSB: 0.09 LSB for 16 hits a code and 0.03 LSB for 128, at the nominal 0.12 LSB of noise.

Use
---

``python3 -m guasar.model --parameters FILE --folder DIR [--samples 4096] [--ramp-samples N] [--seed S]`` runs
the sine and the ramp and prints ``name = value`` lines: amplitude_dbfs, tone_bin, sndr_db, sfdr_db, enob_bits,
dnl_lsb and inl_lsb (worst, with sign), their ranges and comparator_noise_estimate_uv. The ramp has 16384
conversions unless given, 16 hits a code. It exits non-zero on any failure. From Python, ``run_dc``, ``run_sine`` and ``run_ramp`` in guasar/model.py give the codes of a list of DC
inputs and the records of a sine or ramp.

``make model-spectrum`` (16384 samples) and ``make model-histogram`` (131072 conversions) run the nominal
parameters by default (``MODEL_PARAMETERS=FILE`` to change) and write doc/model_spectrum.rst and
doc/model_histogram.rst with their plots, failures too. They are not part of CI.

Icarus needs about 10 ms of CPU a conversion with 0.5 ns tracking steps, 6 ms with 1 ns steps and about 2 ms
with 4 ns steps, so the 4096-sample sine takes about 26 s and the ramp of 16384 conversions about 35 s. The full histogram with noise
takes about 16 minutes.
