Real-number model
=================

The model (rtl/model/guasar_model.sv) describes the whole converter in real numbers around the unchanged
sequencer of rtl/sequencer.sv, which makes every decision. Icarus Verilog runs it (``iverilog -g2012``), and
guasar/model.py writes its parameters, compiles it once for each folder and reads its records.

Analog part
-----------

Every output of the sequencer reaches the analog part one routed clock-to-output delay after the model's clock
edge, as in the transistor decks, where the co-simulated sequencer switches its outputs at the slow corner's
figure from the flow (sequencer_delay_s). The model's clock stands for the sequencer's clk pin and is high for 55%
of the period, the duty limit that leaves the DAC the least time.

While smp is high each top plate follows its input through the source resistance and the sampling switch into
the side's total capacitance, C_side, the sum of the 16 group capacitances and cap_top. The switch's on-resistance
is interpolated in the switch table at the switch input, which lies between source and top plate in the ratio of
the two resistances. The tracking is integrated in steps of 1 ns, each solved exactly for an input that is
linear over the step, so the signal dependence of Ron appears as distortion of a fast input. The plates stop
following the input switch_aperture_s after smp falls at the sequencer's port, which covers the gate buffer and
the switch's own turn-off. Each side then takes the switch's held error, interpolated in the held-error table at
that side's input, and kT/C noise of rms sqrt(k T / C_side).

After the hold each top plate floats, and its voltage follows from charge conservation:

    V_top(t) = (Q + sum_i C_i V_i(t)) / C_side

where Q is fixed at the hold and V_i is the bottom plate of group i. A bottom plate sits at vref when its r
select is 1, at ground when its g select is 1 and at vcm_v when both are 0. Both at 1 is an error that stops the
run. After a select changes, the plate holds for the move's delay, then steps by all but a tail of the move,
and the tail decays with the move's time constant:

    V_i(t) = V_new + (V_old - V_new) k exp(-(t - t_select - d) / tau_d)   for t > t_select + d

A move to vref, a move to ground, and moves to vcm from vref and from ground each have their own delay d, tail k
and time constant tau_d (driver_delay_vref_s, driver_tail_vref, driver_tau_vref_s and so on). The driver run
takes them from the top plate of one array whose sixteen drivers move half of it at once, as a conversion's step
2 does, with vcm held stiff because the other side's move returns the charge in a conversion. The plates that do
not move are kicked with the top plate and pulled back by their own drivers, so the top plate steps most of the
way within about a nanosecond and then settles with an overshoot (k below zero) or a slow tail (k above zero);
the model puts that behaviour into the moving groups. Whatever has not settled at a comparator edge is in the
decision. The same equations hold while tracking, so the bottom plates'
return to their sampling levels kicks the top plates as it does in the macro.

The comparator is a preamplifier of one pole ahead of the latch. Its output amp, the differential voltage at the
latch's inputs, follows

    amp(t + h) = amp(t) + (G (V_topp - V_topn - comparator_offset_v) - amp(t)) (1 - exp(-h / tau)),  clipped at +-A

with G = preamp_gain, tau = preamp_tau_s and A = preamp_clip_v, and no step moves amp by more than
preamp_slew_v_s times its length, because the stages' tail currents limit how fast their outputs swing. The input
is integrated in steps of 2 ns, each solved exactly for an input that is linear over the step, until the
bottom-plate moves in flight have decayed by exp(-12), and in one step after that. amp is held at zero while az is high and while the equalisation pulse lasts,
from each falling edge of clk AND cmpen to comparator_eq_end_s after the clock's falling edge; while iso is low the
preamplifier sees no input. A zero time constant makes the comparator memoryless. The latch evaluates on each
rising edge of clk AND cmpen, as clkc does in the macro, and decides on the sign of

    amp + G n

where n is Gaussian with the rms comparator_noise_v. The result reaches the sequencer's cmp input
comparator_decision_s later. The noise is an estimate from .noise, because ngspice's devices are silent in
transient, and the model's names and printed text say so. Noise draws come from a seeded xorshift generator, so a
run repeats exactly for a given seed.

A pulse that outlasts the move leaves no memory: the preamplifier starts from zero on the new residue, and its
sign is right at the edge whatever tau is. A move that is still under way when the pulse ends drives amp towards
the old residue first, where it clips, and amp must then swing back through zero before the edge. That is the
comparator's memory in the model, and it is set by the block run's G, tau, A, slew rate and pulse end at the same
corner and sample.

The comparator's block run (benches/model/comparator_dynamics.sp) drives ideal bottom plates of 34 pF a side
through one frame with the clock 55% high. G comes from two settled decisions at plus and minus 2 LSB, tau from a
step of 4 LSB after the pulse (the time to 90% over ln 10), and A from the largest amp held on a residue of 256 LSB
of either sign. The slew rate is amp's mean slope from 20% to 80% of its clip as it saturates after the pulse,
the smaller of the two signs. The same frame also holds each saturation for 30 ns before a step to 2 LSB of the
other sign, and prints, for reference only, the time constant with which the equation above without a slew limit
would cross zero when amp does (preamp_tau_deep_ns).

vcm is held at vcm_v, and its recovery after a kick is not modelled. At each step one side's group leaves vref for
vcm while the other side's matching group leaves ground for vcm, so the charges that vcm delivers cancel when vcm
is vref/2, and the remainder scales with the vcm error. The groups on vcm are equal on the two sides after every
step, so what is left of a kick reaches both top plates alike and does not enter the decision. The vcm block run
still prints the recovery time constant and overshoot (vcm_tau_ns, vcm_overshoot_pct), and the adc bench's
cm_shift row holds the common mode on transistors.

The bench (rtl/model/guasar_model_bench.sv) clocks the model at 16 MHz, holds pd until 313 ns as the adc
bench does, and lets the sequencer's own wake-up wait run. Conversions follow every 16 cycles (1 MS/s), and each
dvalid writes one line of the record. The input (rtl/model/model_source.sv) is a function of time that the model
calls at each tracking step: a list of DC levels, each applied half a conversion before it is tracked, a coherent
sine or a slow ramp, all around a common mode of vref/2. A tone on a deck's own time axis (kind tone) takes the
times of the deck's clk pin and pd release, so that the model converts the same input at the same instants as a
transistor deck.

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
switch_held_error_0 .. 8                 held top plate less the input, at the same input voltages
switch_aperture_s                        smp falling at the sequencer's port to the hold
comparator_offset_v                      input offset, positive when topp must exceed topn to read 1
comparator_noise_v                       input-referred rms noise, an estimate from .noise
preamp_gain, preamp_tau_s, preamp_clip_v gain, time constant and output clip of the preamplifier
preamp_slew_v_s                          largest rate of change of the preamplifier's output
comparator_eq_end_s                      clk's falling edge to the end of the equalisation pulse
comparator_decision_s                    clk's rising edge to the result at the sequencer's cmp pin
driver_tau_{vref,ground}_s               time constant of the tail of a move to vref or to ground
driver_tau_vcm_from_{vref,ground}_s      the same for a move to vcm, from vref or from ground
driver_delay_..._s, driver_tail_...      select edge to the step of the same move, and its tail's share
sequencer_delay_s                        clk to every sequencer output, routed, slow corner
vcm_v                                    vcm at rest
source_ohm                               input source resistance of each side
=======================================  ================================================================

tests/cases/model_parameters_nominal.txt is a near-ideal set for development and tests: binary groups of a
133 fF unit, 20 fF on each top plate, a flat 50 ohm switch with no held error, no offset, 275 uV of noise, a
preamplifier of 2 ns, 1 ns drivers and the routed delay. tests/cases/model_parameters_ideal.txt, for the logic
bench, has a memoryless comparator and no delay.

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
tone   kind, samples, amplitude_v, frequency_hz, phase_rad, seed, noise
=====  =============================================================

The columns are ``index code dout9 dout8 ... dout0 input_v hold_ns``. input_v is the differential source
voltage at the hold, and hold_ns the time of the hold, which must rise from line to line. guasar/record.py reads a record strictly: the title, the header keys and their order, the column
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
dnl_lsb and inl_lsb (worst, with sign), their ranges and comparator_noise_estimate_uv. A sine record that
reaches code 0 or 1023 stops it before the spectrum. The ramp has 16384 conversions unless given, 16 hits a code,
and ``--ramp-samples 0`` leaves it out; the model bench runs it at the nominal sample only, because the
dac_array configuration holds the capacitors' mismatch to its own row. It exits non-zero on any failure. From
Python, ``run_dc``, ``run_sine``, ``run_tone`` and ``run_ramp`` in guasar/model.py give the codes of a list of DC
inputs and the records of a sine, a tone on a deck's time axis or a ramp.

``make model-spectrum`` (16384 samples) and ``make model-histogram`` (131072 conversions) run the nominal
parameters by default (``MODEL_PARAMETERS=FILE`` to change) and write doc/model_spectrum.rst and
doc/model_histogram.rst with their plots, failures too. They are not part of CI.

With the block runs' parameters of ss_cold the 4096-sample sine takes about 39 s of CPU in Icarus (9 ms a
conversion) and the ramp of 16384 conversions about 90 s (5.5 ms, with 4 ns tracking steps), on a machine busy
with other simulations. At that rate the full histogram with noise needs about 20 minutes; it was not rerun on
this model.

Checks against the transistors
------------------------------

Two rows hold the model to the whole macro on transistors with the extracted capacitor array, each at every
corner. model_agreement compares the six DC codes of the adc bench's inputs. dynamic_agreement is the check on a
dynamic input: a -0.5 dBFS tone at 468.75 kHz converted six times, the folded phases from the zero crossings
(1.42 LSB/ns) to within 28 degrees of the crests, by a whole-macro deck with the routed delay at reltol 1e-4 and
by the model with its noise off on the deck's own time axis and clock. The six conversions run as two segments
of three side by side, each released from power-down; the second takes the tone advanced by three conversions,
so the two convert the samples that one run of six would. As the DC inputs sit at mid-code, each run first reads
the deck's clock from a short run and shifts the tone by at most 1 ns (0.17 degrees) to the shift that puts its
samples farthest from a code edge of the model, at least 0.14 LSB, so that no sample lies within the decks'
timing accuracy of an edge. Every transistor code must lie within 1 LSB of the model's (guasar/dynamic.py).
