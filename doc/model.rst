Model
=====

The model stands beside the transistor lane for everything that is too long to simulate in ngspice: the
eye at low error rates, the tap choice and the training of the duty-cycle loop. It takes its numbers from
the blocks stage at the same corner, so it holds no design values of its own apart from the nominal set
that the logic's testbenches use. It has three parts: the eye (``model/eye.py``), the duty-cycle plant
(``model/duty.py``) and the DAC laws (``model/dac.py``). The channel's RLGC model is in
``model/channel.py``.

Eye
---

The blocks stage gives two far-end differential pulse responses at the corner. ``main_v`` is the answer
to one 1-UI pulse through the main path at tap code 0 and the mission modulation code, and ``tap_v`` the
answer through the tap path at tap code 7, both less their baselines. Time 0 of both arrays is the launch
of the pulsed bit, and the tap pulse is delayed by exactly one UI in the model. At tap code t the lane's
pulse is

.. math::

   p_t(\tau) = \frac{27 - t}{27}\, p_{main}(\tau) + \frac{t}{7}\, p_{tap}(\tau - T_{UI})

and a bit stream b_k (0 or 1) gives the far-end waveform by superposition,

.. math::

   v(\tau) = \sum_k b_k\, p_t(\tau - k T_{UI})

above the all-zeros level. We resample the pulse to 128 points a UI before the sum. The PRBS7 eye is
taken over one period of the repeating sequence, which holds every history that the lane's 128 compared
bits hold. A longer stream that repeats, such as those 128 bits, is cut to its period first. Heights
follow benches.measure.eye: the inner opening between the lowest one and the highest zero at one
sampling phase. The model's phase is counted from each bit's launch, so it differs from the
lane's phase by the lane's pipeline latency. ``compare_lane`` removes that latency by a circular
correlation of the lane's far-end window with the model's PRBS7 and then samples the model at the
lane's point.

``choose_tap`` takes the tap code with the largest PRBS7 eye over codes 0 to 7, the lower code on a tie,
as the lane's tap sweep does on transistors.

Statistical eye
~~~~~~~~~~~~~~~

At a phase φ the decided bit sees its main cursor h_0 and the ISI cursors h_n of every other bit. The
threshold θ is the mean of the waveform, as in the lane. With equally likely bits the sampled value of a
one is h_0 + c + X and that of a zero c + X, where c is half the sum of the ISI cursors and X the sum of
independent terms ±h_n/2. We build the density f(x) of X by convolving the two-point densities one cursor
at a time on a grid of 4096 bins per phase, each shift split linearly between its two nearest bins. With
Gaussian noise of rms σ_n the error rate is

.. math::

   P(\varphi) = \tfrac12 \sum_x f(x) \left[ Q\left(\frac{h_0 + c + x - \theta}{\sigma_n}\right)
   + Q\left(\frac{\theta - c - x}{\sigma_n}\right) \right]

Random jitter of rms σ_j acts on the sampling instant, so the bathtub is P averaged over φ + τ with the
Gaussian weight of τ, each weight the exact probability of its phase step. The width is the widest run
of phases with an error rate at or below 1e-12, the best phase is its middle, and the height is the
distance between the 1e-12 quantiles of the ones and the zeros at that phase. ``worst_height`` is the
peak distortion at the same phase, h_0 less the sum of the magnitudes of every h_n. ``ber_log10`` is the
log10 of the error rate at the best phase, floored at -40 because a clean eye without noise gives an
exact zero.

Error rate and its margins
~~~~~~~~~~~~~~~~~~~~~~~~~~

``error_rate`` gives the figure of the specification's error-rate row. It adds deterministic jitter to
the statistical eye as a dual Dirac of peak-to-peak DJ: the sampling instant sits DJ/2 early or late
with equal weight, and each of the two is spread by the Gaussian random jitter. The sampling point is
the middle of the widest run of phases at or below 1e-12, as for the statistical eye. The deterministic
jitter is the residual duty error of the lane's own training case on the corner's plant, the larger
of lane_residual_i_ps and lane_residual_q_ps (``duty_jitter_s``), because a duty error e moves both
edges of its clock by e/2 in opposite directions and so spreads the data edges that the clock launches
over e.

A rate on the floor says only that the eye is clean. Beside ber_log10 the blocks bench therefore prints
two margins at the same sampling point, each the largest value that still gives 1e-12, found by 40
bisection steps:

.. list-table::
   :header-rows: 1

   * - Figure
     - Searched
     - Other terms held at
   * - ``ber_rj_margin_ps``
     - random jitter, 0 to UI/8 (14.7 ps rms)
     - the corner's noise and DJ
   * - ``ber_noise_margin_mv``
     - far-end noise, 0 to the pulse's peak
     - the assumed random jitter and DJ

A margin is 0 when the eye misses 1e-12 without that term, and equals its search limit when the limit
still passes. ``tests/test_model_eye.py`` checks a flat top against Q(6.5), a lossless eye with two
Diracs against the closed form, and that each margin returns the rate to 1e-12 within 0.01 decades.

Random jitter and noise
~~~~~~~~~~~~~~~~~~~~~~~

ngspice's devices are silent in a transient run, so both are assumptions of the model and are set once
in ``model/assumptions.py``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Noise at the far end, differential
     - tt 0.446, slow_hot 0.476, slow_cold 0.375, fast_cold 0.338 mV rms
     - one .noise run at each corner (``python3 -m benches.design CORNER --extracted model_plots --
       noise --mod CODE``), integrated from 1 MHz to 30 GHz
   * - Random jitter
     - 1.0 ps rms
     - assumed for the host's 2.125 GHz clock source, which is outside the slice and not simulated
   * - Deterministic jitter
     - the corner's residual duty error after training
     - the blocks bench's training on the corner's plant
   * - Target error rate
     - 1e-12
     - the specification's stretch row

The noise run takes the blocks bench's output path as it stands: both predrivers driven from the
mux4's Thevenin source, the extracted output stage, the tail DAC at the corner's mission code with tap
code 0, the bias DAC at code 15 and on, the pads, the channel ladder and the far-end load. The main pair
holds a zero, the state in which outp carries the switched current and the bias at once. The path is
first settled from power-up at the corner, and its settled node voltages seed the operating point of
the .noise run. The deck of one ngspice process with its own operating point, which gave 0.457 mV at tt
on an older path, no longer finds an operating point with today's bias_gen ("timestep too small" in
its PTAT core). A corner without a noise run has no noise figure, and ``noise_rms_v`` refuses it.

The slice's own device noise is already in the noise figure. Read as jitter against the far-end crossing
slope it would be a small fraction of the assumed jitter, and it is not counted twice.

.. image:: model_noise.png

Duty-cycle plant
----------------

``DutyPlant`` stands for the analog slice in the logic's testbenches and in the training run at every
corner. It is advanced once a word clock (64 UI, 7.53 ns) with the word sent and the codes held in it.

The mux4 slots L0 to L3 start at the rising edge of I, the rising edge of Q, the falling edge of I and
the falling edge of Q. A duty error e (high time above T/2, T = 4 UI) moves both edges of its clock by
e/2 in opposite directions. With e_I and e_Q after trim (the injected error plus the trim curve at the
code, against code 16) the slots last

.. math::

   d_0 = \tfrac{T}{4} + \tfrac{e_I - e_Q}{2}, \quad d_1 = \tfrac{T}{4} + \tfrac{e_I + e_Q}{2}, \quad
   d_2 = \tfrac{T}{4} - \tfrac{e_I - e_Q}{2}, \quad d_3 = \tfrac{T}{4} - \tfrac{e_I + e_Q}{2}

Word bit k is sent in slot k mod 4 with s_k = ±1. At tap code t its pad differential is

.. math::

   v_k = m + a\,\frac{(27 - t)\, s_k - t\, s_{k-1}}{27}

where a and m are half the difference and the mean of the all-ones and all-zeros levels at the
modulation code, and m takes the bias shift of the bias code when the bias is on. The first bit of a word
takes its s_{k-1} from the last bit of the word before. The word's mean u is the slot-weighted sum of the
v_k over 16 T. For the training patterns at tap 0 this gives u = m + 2 a e_I / T for 1100 and
m - 2 a e_I / T for 0011, and the same with e_Q for 0110 and 1001. At 13 mA and a gain of 0.8 the two
averages of a pair differ by 2.21 mV per ps at the comparator. The self-test's nine-ones pattern
(1111111110000000) gives u = m + a d_0 / 2T and its seven-ones pattern (0001111111000000)
u = m - a d_2 / 2T. Since d_0 + d_2 = T/2, their difference is a/4 whatever e_I and e_Q are.

rc_avg is two real poles τ_1 and τ_2 with DC gain g, driven by u held through the word. The state moves
by the exact discretisation of the two poles over one word, x[n+1] = e^{A T_w} x[n] + Γ u[n], so a step
follows the closed form 1 - (τ_1 e^{-t/τ_1} - τ_2 e^{-t/τ_2}) / (τ_1 - τ_2) at every word clock. The
training patterns repeat every 4 UI, so the held mean is exact once settled, and the 2.125 GHz ripple
that it leaves out is below 1e-5 of the swing behind both poles. The self-test patterns repeat
every 16 UI, and their 531 MHz ripple is below 1e-4 of the swing. The loop's split measurement alternates the
trim between two codes every word clock. The plant takes each word's codes, so each word's mean stays
exact, and on the nominal plant the 66 MHz ripple that the alternation leaves at the comparator is
1 µV peak to peak, 0.06 % of the 1.73 mV between the two codes' averages.

The comparator returns 1 when the filtered average exceeds g (θ[thr] + offset). The threshold table and
the offset are in volts of the pad average, as benches/monitor.py gives them. ``clock`` returns the
decision taken at the end of its word clock. The logic's testbench presents it on the next word clock,
which matches the comparator holding its decision through the reset phase.

Nominal parameters
~~~~~~~~~~~~~~~~~~

``NOMINAL`` in ``model/duty.py`` holds the plan's values for the logic's own testbenches. The blocks
stage replaces every entry with the corner's transistor figures.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Nominal
   * - ``trim_ps``
     - 1.25 ps a code on both clocks, 0 at code 16
   * - ``level_one_v``, ``level_zero_v``
     - ±(3.5 + 9.5 code / 15) mA into 25 ohm, 0.325 V at code 15
   * - ``bias_shift_v``
     - -(4.6 + 0.4 code) mA into 25 ohm
   * - ``rc_gain``
     - 0.8
   * - ``rc_tau_s``
     - 54.8 and 29.2 ns, the poles of two 40 ns sections with the second at ten times the impedance
   * - ``threshold_v``
     - -64 mV to +62 mV in 2 mV steps, code 32 at 0
   * - ``offset_v``
     - 0

``from_json`` refuses a file that lacks an entry, holds an unknown one, has a table of the wrong length,
a value that is not a finite number, a time constant that is not positive, or a word that is not 64 UI.

DAC laws
--------

``model/dac.py`` fits a least-squares line to a sweep by code and gives its slope (one LSB), INL and
DNL in LSB and the count of rising steps. The de-emphasis is fitted on the tap share
1 - 10^(-dB/20) = 2t/27, which is linear in the code where the decibels are not. ``trim_reach`` gives the
reach below and above code 16 and the largest step. ``levels`` carries the pad levels measured at the
mission code to every modulation code in proportion to the measured current, keeping their mean.

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Source
     - Result
   * - ``python3 -m benches.design CORNER --extracted model_plots -- noise --mod CODE``
     - output stage extracted, every other block schematic, this release, one ngspice process at a time
     - far end, 1 MHz to 30 GHz: tt 0.446 mV (code 13), slow_hot 0.476 mV (code 14), slow_cold
       0.375 mV (code 13), fast_cold 0.338 mV (code 12), 55 to 69 CPU s each, the settling run included
   * - ``eye.error_rate`` on the pulses of the blocks bench at each corner
     - model on transistor pulses (output stage extracted): tt from the blocks bench of commit 8fecbd3,
       the other corners from blocks runs of the same commit, DJ from the training of this release on
       each corner's plant
     - ber_log10 at the floor of -40 at every corner. DJ 0.53, 0.62, 0.38 and 0.20 ps at tt, slow_hot,
       slow_cold and fast_cold. Random-jitter margin 8.28, 8.26, 8.22 and 8.22 ps rms, noise margin
       26.5, 26.8, 26.7 and 23.8 mV rms. With 4 ps of DJ the jitter margin falls to 8.04 to 8.11 ps.
       1.6 to 1.8 CPU s a corner
   * - ``python3 -m benches.model_plots bathtub --pulses build/signoff/lane/spec/blocks/tt/pulses.npz``
     - model on the transistor pulses of the blocks bench at tt (output stage extracted), from the
       CI run named in the datasheet's Plots section
     - tap code 3, 320 mV and 0.84 UI at 1e-12, ber_log10 at the floor of -40
   * - ``python3 -m benches.model_plots training``
     - model: nominal plant, logic in Icarus under cocotb
     - 12 ps on I and -7 ps on Q with register tap 3, modulation code 4 and bias on: codes 6 and 22,
       residuals -0.50 and +0.50 ps, no flag (this release). The last measurement of each clock
       alternates the trim between the two bracketing codes, the thick band in the plot
   * - ``python3 -m pytest tests/test_model_eye.py tests/test_model_duty.py tests/test_model_dac.py``
     - model
     - 129 tests pass (this release)

.. image:: model_bathtub.png

.. image:: model_training.png

The bathtub above is the model's statistical eye on the transistor pulses of the blocks stage at tt,
which prints the same figures at every corner (``ber_log10``, ``model_eye_height_mv``). Without
``--pulses`` the script uses the channel model with an ideal 13 mA driver instead. The
comparison of the model's eye with the transistor lane is made by the lane bench and is not part of
these runs.

Limits of the model
-------------------

- The statistical eye and the heights assume equal slots. Only the error rate takes the residual duty
  error, as dual-Dirac jitter.
- The pulses start at the predriver, so jitter of the tree, the lvl_cml stages, the mux4 and the dcc
  is not in the error rate. The lane's eye width on transistors bounds it: in the CI run of commit
  7712915 it was 0.4 to 3.4 ps narrower than the model's PRBS7 eye on the pulses of this release's
  blocks runs, the residual duty error of that run's trim codes included, and 4 ps of DJ moves the
  jitter margin by 0.2 ps.
- Superposition assumes that the output path is linear in the data. Nonlinear settling in the
  predriver and the switch pairs shows only on transistors, and the specification's row on the model's
  agreement with the lane checks this assumption.
- The pulses span only what the blocks stage records, and ISI beyond the record is lost. The channel's
  skin-effect tail decays slowly, so the record must reach well past the main cursor.
- The plant's word mean holds the input of rc_avg constant through the word. The logic waits 128 word
  clocks after every pattern change, which covers rc_avg. The tail DAC's lag after a change of MOD is
  not modelled, so the plant's self-test readings hold for a settled MOD only.
