S2P wire model: derivation
==========================

This chapter derives every relation that onpole's S2P wire model uses, in the project's
own conventions, and says where the paper's printed equations differ from them. The paper
is "S2P: a stable two-pole RC delay and coupling noise metric". Its printed equations are
garbled in places, so onpole uses the forms derived here, and
``tests/test_s2p_derivation.py`` checks each of them against an independent numerical
route. The section "Checks" at the end lists the test for each relation.

The design
----------

The wire model reduces an RC net in two steps. First it finds two poles from the first
four moments of the driving-point admittance, by a Padé approximation that is stable for
any RC net. Then, at each load, it matches residues to the load's own voltage moments. The
paper's form matches two moments with two residues ([1/2]). The product's waveforms use a
direct term and two residues that match three moments ([2/2]). From the two-pole form at a
load, onpole gets the ramp response, the 50 % delay by a root solve, a delay table over
three normalised ratios, and the paper's closed-form peak of coupling noise. A net on which
two poles do not hold is reduced by PRIMA instead (the architecture, S2P wire model), and
this chapter covers the two-pole forms alone.

A net with fewer than two poles is handled first. The order test picks order zero (a
capacitor), order one (the exact pi load with one pole) or order two (the full S2P form).
A pole or a branch capacitance of the wrong sign is a failed item that carries the values,
never an exception.

Conventions
-----------

At a load node the voltage transfer from the driving point is

.. math::

   H(s) = m_0^* + m_1^* s + m_2^* s^2 + m_3^* s^3 + \ldots

so :math:`m_0^* = 1` at a node of the driven tree and :math:`-m_1^*` is its Elmore delay
:math:`E`. At a node of a victim net held to ground, :math:`m_0^* = 0` and
:math:`m_1^* > 0`. The driving-point admittance is

.. math::

   Y(s) = y_1 s + y_2 s^2 + y_3 s^3 + y_4 s^4 + \ldots

so :math:`y_0 = 0` and :math:`y_1` is the total capacitance. For an RC tree
:math:`y_2 < 0`, :math:`y_3 > 0` and :math:`y_4 < 0`. Poles are in 1/s and negative.
:math:`p_1` is the slow pole and :math:`p_2` the fast one, with time constants
:math:`\tau_i = -1/p_i`, so :math:`\tau_1 \ge \tau_2`. The input is a ramp from 0 to 1 V
that starts at :math:`t = 0` and lasts :math:`T`. Units are SI throughout.

Moments by path tracing
-----------------------

Each node :math:`i` has a parent :math:`\pi(i)`, a resistance :math:`R_i` to it, a grounded
capacitance :math:`C_i` and a subtree :math:`\mathcal{T}(i)`. Expand every node voltage as
:math:`V_i(s) = \sum_k m_{k,i} s^k`. A capacitor carries :math:`s C V`, so its current at
order :math:`k` is made of the voltages at order :math:`k-1`:

.. math::

   q_{k,i} = C_i\, m_{k-1,i} + \sum_{j \text{ coupled to } i} C_{ij}\,(m_{k-1,i} - m_{k-1,j}).

``path_moments`` in onpole/wire/moments.py runs two passes for each order. The downstream
pass goes from the leaves to the root and sums these currents over each subtree, which
gives the current that flows through :math:`R_i` into the subtree,

.. math::

   I_{k,i} = q_{k,i} + \sum_{c:\ \pi(c) = i} I_{k,c}.

The upstream pass goes from the root to the leaves and subtracts the voltage drops,

.. math::

   m_{k,i} = m_{k,\pi(i)} - R_i\, I_{k,i}.

The source fixes the driving point, so :math:`m_{0} = 1` on the driven tree and
:math:`m_{k,\mathrm{dp}} = 0` for :math:`k \ge 1`. A victim tree starts from ground through
its holding resistance :math:`R_h`, so its order-zero moments are 0 and its root has
:math:`m_{k} = -R_h I_{k}`. The current drawn from the source is the driving point's
subtree current, so

.. math::

   y_k = I_{k,\mathrm{dp}}.

On a tree with grounded capacitors alone this gives :math:`y_1 = \sum_j C_j` and
:math:`y_2 = \sum_j C_j m_{1,j} < 0`.

On the driven tree :math:`-m_{1,i} = \sum_j R_{ij} C_j`, with :math:`R_{ij}` the
resistance that the paths from the driving point to :math:`i` and to :math:`j` share,
which is the Elmore delay. On a victim every order-one coupling current
:math:`C_{ij}(0 - 1)` is negative, so every drop :math:`-R_i I_{1,i}` is positive and so is
the victim's :math:`m_1^*`. Each order costs one pass each way, so the cost is linear in
the node count.

Poles from the driving point
----------------------------

The function :math:`Y(s)/s = y_1 + y_2 s + y_3 s^2 + y_4 s^3 + \ldots` is approximated by

.. math::

   \frac{Y(s)}{s} \approx \frac{b_0 + b_1 s}{1 + a_1 s + a_2 s^2}.

Multiplying out and matching the coefficients of :math:`s^0` to :math:`s^3` gives

.. math::

   b_0 = y_1, \qquad b_1 = y_2 + a_1 y_1, \qquad
   y_3 + a_1 y_2 + a_2 y_1 = 0, \qquad y_4 + a_1 y_3 + a_2 y_2 = 0,

and solving the last two for the denominator,

.. math::

   a_1 = \frac{y_2 y_3 - y_1 y_4}{y_1 y_3 - y_2^2}, \qquad
   a_2 = \frac{y_2 y_4 - y_3^2}{y_1 y_3 - y_2^2}.

The four matched moments are :math:`y_1` to :math:`y_4`. A Padé of :math:`Y(s)` itself from
:math:`y_0` to :math:`y_3` gives :math:`a_2 = -(y_1 y_3 - y_2^2)/y_1^2 < 0` because
:math:`y_0 = 0`, and so a positive pole on every net.

The poles are the roots of :math:`1 + a_1 s + a_2 s^2 = (1 + \tau_1 s)(1 + \tau_2 s)`, so
:math:`a_1 = \tau_1 + \tau_2` and :math:`a_2 = \tau_1 \tau_2`, and

.. math::

   \tau_{1,2} = \frac{a_1 \pm \sqrt{a_1^2 - 4 a_2}}{2}, \qquad p_i = -\frac{1}{\tau_i}.

This is the paper's pole formula written for the time constants. It does not divide by
:math:`a_2`, so it stays finite when the fast time constant is small.

Why the poles are real and negative
-----------------------------------

The paper (section 2.1) cites a proof that the second-order Padé approximation of the
driving-point admittance of an RC circuit is always stable with real poles. The proof
rests on the monotone ratios of the admittance moments,
:math:`|y_{k+1}/y_k| \le |y_{k+2}/y_{k+1}|`.

You can see why from the Foster form of an RC driving point with no path to ground,

.. math::

   \frac{Y(s)}{s} = C_0 + \sum_n \frac{C_n}{1 + s\,\theta_n}, \qquad C_0 \ge 0,\ C_n > 0,\
   \theta_n > 0,

whose moments are :math:`y_1 = C_0 + \sum_n C_n` and
:math:`y_{k+1} = \sum_n C_n (-\theta_n)^k`. These are the moments of a positive measure,
with weight :math:`C_0` at :math:`\theta = 0` and :math:`C_n` at each :math:`\theta_n`.
Both Hankel determinants :math:`y_1 y_3 - y_2^2` and :math:`y_2 y_4 - y_3^2` are therefore
at least zero by the Cauchy-Schwarz inequality, and the monotone ratios follow. The [1/2]
Padé of such a series is its two-point Gauss quadrature, because both match the moments
of orders 0 to 3. The time constants are the Gauss nodes, which are real and distinct and
lie strictly between the smallest and the largest point of the measure whenever it has
three or more points. The branch capacitances below are the Gauss weights, which are
positive.

A net can still give a wrong answer in floating point, and a fault in the moments can give
any answer. onpole therefore checks the result rather than trusting the proof. A
discriminant below zero, a pole at or above zero or a branch capacitance at or below zero
is a failed driving point whose message carries the values (``driving_point`` in
onpole/wire/s2p.py). Nothing falls back to another model.

Order of the driving point
--------------------------

Many nets have fewer than two poles, and then the Padé step divides roundoff by roundoff.
A lone capacitor has :math:`y_2 = y_3 = y_4 = 0`. A single resistor has one Foster branch,
so :math:`y_2 y_4 - y_3^2 = 0` exactly. onpole therefore picks the order first. It divides
each determinant by the larger of its two terms,

.. math::

   h_1 = \frac{y_1 y_3 - y_2^2}{\max(y_1 y_3,\ y_2^2)}, \qquad
   h_2 = \frac{y_2 y_4 - y_3^2}{\max(y_2 y_4,\ y_3^2)},

and both lie between 0 and 1 for an RC net. By the Cauchy-Schwarz argument above,
:math:`h_1 = 0` needs :math:`C_0 = 0` and a single branch. A lone capacitor and a single
resistor into a capacitor with no capacitance at the driver both satisfy that, so the
determinants cannot tell them apart, and the test for order zero is on :math:`y_2` itself.
Every Elmore delay is at most the largest path resistance times the total capacitance, the
net's largest RC product :math:`(RC)_{\max}`, so

.. math::

   0 \le \frac{|y_2|}{y_1 (RC)_{\max}} \le 1.

The ratio also bounds what order zero throws away. On a tree with grounded capacitors,
:math:`|y_2| = \sum_e r_e C_e^2`, summed over the resistors :math:`r_e` with
:math:`C_e` the capacitance beyond each, while the Elmore delay of node :math:`i` is
:math:`E_i = \sum_{e \in \mathrm{path}(i)} r_e C_e`. By the Cauchy-Schwarz inequality
:math:`E_i^2 \le R_{\max} |y_2|`, so

.. math::

   \frac{E_i}{(RC)_{\max}} \le \sqrt{\frac{|y_2|}{y_1 (RC)_{\max}}}

at every node, with equality for a single resistor.

``driving_point`` in onpole/wire/s2p.py takes the order in three steps, with
``ORDER_TOLERANCE`` at :math:`10^{-9}`.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Order
   * - :math:`|y_2| \le` ``ORDER_TOLERANCE`` :math:`\cdot\, y_1 (RC)_{\max}`
     - zero, the capacitor :math:`y_1`
   * - otherwise, :math:`h_1` or :math:`h_2` at most ``ORDER_TOLERANCE``
     - one, the exact pi load
   * - otherwise
     - two, the S2P form

A net of order zero therefore has no node whose Elmore delay exceeds
:math:`\sqrt{10^{-9}}\,(RC)_{\max}`, about :math:`3 \times 10^{-5}\,(RC)_{\max}`. The
1 kohm, 50 fF net with no capacitor at the driver has a ratio of exactly 1 and both
determinants zero up to roundoff, so it is of order one with no near capacitance.

An order-one net is a pi load, with :math:`C_\mathrm{near}` at the driving point and
:math:`R` in series with :math:`C_\mathrm{far}`. Its admittance
:math:`sC_\mathrm{near} + sC_\mathrm{far}/(1 + sRC_\mathrm{far})` has
:math:`y_1 = C_\mathrm{near} + C_\mathrm{far}`, :math:`y_2 = -RC_\mathrm{far}^2` and
:math:`y_3 = R^2 C_\mathrm{far}^3`, which you invert exactly:

.. math::

   C_\mathrm{far} = \frac{y_2^2}{y_3}, \qquad R = -\frac{y_3^2}{y_2^3}, \qquad
   C_\mathrm{near} = y_1 - \frac{y_2^2}{y_3}, \qquad p = \frac{y_2}{y_3}.

Since :math:`C_\mathrm{near} = h_1 y_1`, it is zero for the 1 kohm, 50 fF net, and onpole
sets a near capacitance below ``ORDER_TOLERANCE`` times :math:`y_1` to zero as roundoff. A
negative element is a failed driving point with the values. The transfer at a load is then
the one-pole form :math:`k_0 + k_1/(s - p)` matching :math:`m_0^*` and :math:`m_1^*`, with
:math:`r = k_1/p = -p\, m_1^*` and :math:`k_0 = m_0^* + r`. An order-zero net is the
capacitor :math:`y_1` with :math:`H = m_0^*`.

The two-branch load
-------------------

At order two the Padé numerator has a lower degree than its denominator, so the model splits
into two series RC branches in parallel with no capacitor at the driving point,

.. math::

   \frac{b_0 + b_1 s}{(1 + \tau_1 s)(1 + \tau_2 s)} = \frac{C_1}{1 + \tau_1 s} +
   \frac{C_2}{1 + \tau_2 s}, \qquad R_i = \frac{\tau_i}{C_i}.

Evaluating at :math:`s = -1/\tau_i`, or matching :math:`y_1` and :math:`y_2`, gives

.. math::

   C_1 = \frac{-y_2 - y_1 \tau_2}{\tau_1 - \tau_2}, \qquad
   C_2 = \frac{y_1 \tau_1 + y_2}{\tau_1 - \tau_2}.

:math:`C_i` is the residue of :math:`Y(s)/s` at :math:`p_i` times :math:`\tau_i`. The
branches reproduce :math:`y_1` to :math:`y_4`, since
:math:`y_{k+1} = \sum_i C_i (-\tau_i)^k`. Both are positive for an RC net by the Gauss
quadrature argument, and onpole checks it.

Residues at a load
------------------

A pole term :math:`k/(s - p)` expands as :math:`-(k/p) \sum_n (s/p)^n`, so with
:math:`r_i = k_i/p_i` its moments are :math:`-r_i p_i^{-n} = -r_i (-\tau_i)^n`.

The paper's [1/2] form :math:`k_1/(s - p_1) + k_2/(s - p_2)` has no direct term. Matching
:math:`m_0^*` and :math:`m_1^*` gives

.. math::

   r_1 + r_2 = -m_0^*, \qquad \frac{r_1}{p_1} + \frac{r_2}{p_2} = -m_1^*,

.. math::

   r_1 = \frac{m_1^* + m_0^* \tau_2}{\tau_1 - \tau_2}, \qquad
   r_2 = -\frac{m_1^* + m_0^* \tau_1}{\tau_1 - \tau_2}.

The [2/2] form :math:`k_0 + k_1/(s - p_1) + k_2/(s - p_2)` matches :math:`m_0^*`,
:math:`m_1^*` and :math:`m_2^*` with the same poles,

.. math::

   \frac{r_1}{p_1} + \frac{r_2}{p_2} = -m_1^*, \qquad
   \frac{r_1}{p_1^2} + \frac{r_2}{p_2^2} = -m_2^*, \qquad k_0 = m_0^* + r_1 + r_2,

.. math::

   r_1 = \frac{m_2^* + m_1^* \tau_2}{\tau_1 (\tau_2 - \tau_1)}, \qquad
   r_2 = -\frac{m_2^* + m_1^* \tau_1}{\tau_2 (\tau_2 - \tau_1)}.

Both forms share the denominator :math:`1 + a_1 s + a_2 s^2`. For the [2/2] form the
product :math:`(1 + a_1 s + a_2 s^2)H` is its numerator, of degree two, so the coefficient
of :math:`s^3` in the product vanishes, and the :math:`m_3^*` that the form predicts is

.. math::

   m_3^* = -a_1 m_2^* - a_2 m_1^* = r_1 \tau_1^3 + r_2 \tau_2^3.

The [1/2] form's step response starts at :math:`m_0^* + r_1 + r_2 = 0` at every load, so
a load beside the driving point gets a delay of the net's poles. This is the fault of the
design review's row 14, and the reason the product's waveforms use [2/2].

Step and ramp responses
-----------------------

For either form, the response to a unit step at :math:`t \ge 0` is

.. math::

   v(t) = m_0^* + \sum_i r_i e^{p_i t},

which starts at :math:`k_0` and ends at :math:`m_0^*`. Its integral from 0 is

.. math::

   S(t) = m_0^* t + \sum_i r_i \tau_i \left(1 - e^{-t/\tau_i}\right), \qquad t \ge 0,

and :math:`S(t) = 0` for :math:`t < 0`. The ramp is
:math:`(t\,u(t) - (t - T)\,u(t - T))/T`, so the response to it is

.. math::

   g(t) = \frac{S(t) - S(t - T)\,u(t - T)}{T}.

Written out with :math:`k_i = r_i p_i`,

.. math::

   g(t) = \frac{1}{T}\left(m_0^* t + \sum_i \frac{k_i}{p_i^2}\left(e^{p_i t} - 1\right)\right),
   \qquad 0 \le t < T,

.. math::

   g(t) = m_0^* + \frac{1}{T} \sum_i \frac{k_i}{p_i^2}\left(e^{p_i T} - 1\right)
   e^{p_i (t - T)}, \qquad t \ge T.

The 50 % delay
--------------

The ramp crosses 50 % at :math:`T/2`. onpole solves :math:`g(t) = 1/2` numerically for the
first crossing :math:`t_{50}` and reports

.. math::

   d = t_{50} - \frac{T}{2}.

The first crossing is the one that counts because a two-pole form can cross 50 % more than
once (``ramp_delay`` in onpole/wire/s2p.py). A ramp time of zero is a step. A form that
never reaches 50 %, or whose :math:`m_0^*` is zero so that it has no 50 % level, is a
failed delay with its values.

The normalised delay table
--------------------------

Take the [1/2] form with :math:`m_0^* = 1`, write :math:`E = -m_1^*`, and measure time in
units of :math:`\tau_1`:

.. math::

   \theta = \frac{t}{\tau_1}, \qquad \Theta = \frac{T}{\tau_1}, \qquad
   e = \frac{E}{\tau_1}, \qquad \rho = \frac{\tau_2}{\tau_1}.

The residues become

.. math::

   r_1 = \frac{\rho - e}{1 - \rho}, \qquad r_2 = \frac{e - 1}{1 - \rho},

and the step response and its integral are

.. math::

   v = 1 + r_1 e^{-\theta} + r_2 e^{-\theta/\rho}, \qquad
   \frac{S}{\tau_1} = \theta + r_1 \left(1 - e^{-\theta}\right)
   + r_2 \rho \left(1 - e^{-\theta/\rho}\right).

So :math:`g = (S(\theta) - S(\theta - \Theta))/(\tau_1 \Theta)` depends on
:math:`\theta`, :math:`\Theta`, :math:`e` and :math:`\rho` alone, and so does
:math:`t_{50}/\tau_1`. The delay is therefore

.. math::

   d = \tau_1\, D\left(\frac{T}{\tau_1},\ \frac{E}{\tau_1},\ \frac{\tau_2}{\tau_1}\right),

with :math:`\tau_2/\tau_1` between 0 and 1. The delay table holds :math:`D` over these
three ratios, computed by the root solve, and a value looked up in it is multiplied by
:math:`\tau_1`.

The table is onpole/wire/delay_table.npz, which ``.venv/bin/python tools/make_delay_table.py``
writes from the root solve of onpole/wire/s2p.py. It spans :math:`T/\tau_1` from 0 to 7,
:math:`E/\tau_1` from 0 to 2.5 and :math:`\tau_2/\tau_1` from :math:`10^{-4}` to 0.9 on
65 by 60 by 20 points, and onpole/wire/table.py interpolates it multilinearly. A load
outside that range gets the root solve, and ``onpole wire`` counts it. The generator
compares the table with the root solve at every cell centre and at random points, and it
writes no table whose worst difference exceeds :math:`0.01\,\tau_1` (``TOLERANCE``). In
the run that wrote the committed file the worst was :math:`0.0085\,\tau_1`, at
:math:`T/\tau_1 = 4.83`, :math:`E/\tau_1 = 2.43` and :math:`\tau_2/\tau_1 = 7.2 \times 10^{-4}`,
where the 50 % crossing falls at the end of the ramp and the delay has a kink. The
bound is absolute in :math:`\tau_1`, so a short delay near that kink can be several
percent off. tests/test_table.py checks the lookup off the grid in all three axes and in
the last interval of each.

Limits of the ramp delay
------------------------

As :math:`T \to 0`, :math:`(S(t) - S(t - T))/T \to v(t)`, so :math:`g` becomes the step
response and :math:`d` becomes the step delay, where :math:`v(t) = 1/2`. For one pole this
is :math:`\tau \ln 2`, which is where 0.7 Elmore comes from.

For a long ramp, use :math:`\sum_i r_i \tau_i = m_1^* = -E` in :math:`S`. While
:math:`t < T`,

.. math::

   g(t) = \frac{1}{T}\left(t - E - \sum_i r_i \tau_i e^{-t/\tau_i}\right),

so a crossing inside the ramp, where :math:`d \le T/2`, satisfies exactly

.. math::

   d = E + \sum_i r_i \tau_i\, e^{-(d + T/2)/\tau_i}.

The sum decays like :math:`e^{-T/(2\tau_1)}`, so :math:`d \to E` as :math:`T` grows. This
is the paper's remark that beyond :math:`T = 7\tau_1` the delay is almost the Elmore delay.
At :math:`T = 7\tau_1` and a positive delay, the slow term is at most
:math:`|r_1|\,\tau_1 e^{-3.5}`, about :math:`0.03\,|r_1|\,\tau_1`.

Peak coupling noise
-------------------

At a victim node :math:`m_0^* = 0`, so the [1/2] residues are

.. math::

   r_1 = -r_2 = \frac{m_1^*}{\tau_1 - \tau_2}, \qquad
   v(t) = \frac{m_1^*}{\tau_1 - \tau_2}\left(e^{-t/\tau_1} - e^{-t/\tau_2}\right),

which is positive for :math:`t > 0` because the victim's :math:`m_1^*` is positive.

While :math:`t < T`, :math:`g'(t) = v(t)/T > 0`, so the peak comes after the ramp. For
:math:`t \ge T`, :math:`g(t) = (1/T) \sum_i B_i e^{p_i (t - T)}` with
:math:`B_i = (k_i/p_i^2)(e^{p_i T} - 1)`. Setting :math:`g' = 0` gives
:math:`e^{(p_1 - p_2)(t - T)} = -B_2 p_2 / (B_1 p_1)`, and with :math:`r_2 = -r_1` this is

.. math::

   t^* = T + \frac{1}{p_1 - p_2}\,
   \ln \frac{e^{p_2 T} - 1}{e^{p_1 T} - 1}
   = T + \frac{\tau_1 \tau_2}{\tau_1 - \tau_2}\,
   \ln \frac{1 - e^{-T/\tau_2}}{1 - e^{-T/\tau_1}}.

The logarithm is positive, so :math:`t^* > T`, and the expression is unchanged when you
swap the two poles. Putting :math:`B_2 e^{p_2 (t^* - T)} = -B_1 (p_1/p_2) e^{p_1 (t^* -
T)}` back into :math:`g` gives the peak

.. math::

   N = \frac{1}{T} \sum_i \frac{k_i}{p_i^2}\left(e^{p_i T} - 1\right) e^{p_i (t^* - T)}
   = \frac{m_1^*}{T}\left(1 - e^{-T/\tau_1}\right) e^{-(t^* - T)/\tau_1}.

The paper's printed :math:`t^*` has the ratio inside the logarithm inverted, which gives
:math:`2T - t^*`, a time before the end of the ramp, and for a short ramp before its
start. That contradicts the paper's own remark that the peak comes after the ramp.
``peak_noise`` in onpole/wire/s2p.py computes :math:`t^*` and :math:`N` for the [1/2] form
alone. A [2/2] transfer or a nonzero :math:`m_0^*` gives a failed item.

Both factors after :math:`m_1^*/T` are below 1, so :math:`N < m_1^*/T`, and :math:`N`
approaches the bound as :math:`T/\tau_1` grows. The bound holds beyond the two-pole form.
The ramp response is the step response averaged over a window of length :math:`T`,

.. math::

   g(t) = \frac{1}{T} \int_{\max(0,\,t - T)}^{t} v(u)\, du,

and with :math:`m_0^* = 0` the whole area of the step response is
:math:`\int_0^\infty v\, dt = H(s)/s\,|_{s = 0} = m_1^*`. So when the victim's step
response never goes negative, :math:`g(t) \le m_1^*/T` at every time. The paper (section
3.2) reaches the same bound by assuming that the transients die out within the ramp, and
calls that assumption wrong for fast ramps, which is why the bound is pessimistic there.

Where the paper's printed equations differ
------------------------------------------

The equation numbers are the paper's. The paper writes :math:`m_i` for the admittance
moments :math:`y_i` in its section 2 and uses the same transfer moments :math:`m_i^*` as
this chapter.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Paper
     - Printed
     - Correct form
   * - \(2)
     - Each moment is written as :math:`-\sum_n k_n/(s - p_n)`, a function of
       :math:`s`.
     - :math:`m_i = -\sum_n k_n\, p_n^{-(i+1)}`.
   * - \(3), (4)
     - The two rows of (4) are the same equation, and :math:`b_1 = a_1 m_0 + m_1` is the
       Padé of :math:`Y(s)` from :math:`m_0` to :math:`m_3`, which with :math:`m_0 = 0`
       gives a positive pole.
     - The Padé of :math:`Y(s)/s`, with :math:`b_0 = y_1`, :math:`b_1 = y_2 + a_1 y_1`,
       :math:`y_3 + a_1 y_2 + a_2 y_1 = 0` and :math:`y_4 + a_1 y_3 + a_2 y_2 = 0`.
   * - \(5)
     - The numerator of :math:`a_1` is :math:`m_{i+1} m_{i+2} - m_{i+3} m_{i+4}`, and
       both denominators are garbled.
     - :math:`a_1 = (m_{i+1} m_{i+2} - m_i m_{i+3})/(m_i m_{i+2} - m_{i+1}^2)` and
       :math:`a_2 = (m_{i+1} m_{i+3} - m_{i+2}^2)/(m_i m_{i+2} - m_{i+1}^2)`, which is
       (7) for :math:`i = 1`.
   * - \(6)
     - :math:`m_{i+1}/m_i < m_{i+1}/m_{i+1}`.
     - :math:`|m_{i+1}/m_i| \le |m_{i+2}/m_{i+1}|`.
   * - \(9)
     - :math:`k_2 = m_0^*/(p_1 - m_1^*)`, a line that redefines :math:`p_2`, and
       :math:`k_1 = (m_0^* - k_2/p_2)/p_1`. The note after it calls :math:`m_0^*` the
       Elmore delay.
     - :math:`r_1 + r_2 = -m_0^*` and :math:`r_1/p_1 + r_2/p_2 = -m_1^*` with
       :math:`k_i = r_i p_i`, solved as in "Residues at a load". The Elmore delay is
       :math:`-m_1^*`.
   * - \(11)
     - One expression for all :math:`t`, with powers of :math:`p_n` in place of
       exponentials.
     - The two branches of :math:`g(t)` in "Step and ramp responses". For [1/2] the
       first is :math:`(1/T) \sum_n (k_n/p_n^2)(e^{p_n t} - 1 - p_n t)`.
   * - Section 3.1
     - The table axes :math:`T/p_1`, :math:`m_1^*/p_1` and :math:`p_2/p_1`, the delay
       "divided by :math:`p_1`", and the remark :math:`T > 7 p_1`.
     - :math:`T/\tau_1`, :math:`-m_1^*/\tau_1` and :math:`\tau_2/\tau_1`, the delay
       multiplied by :math:`\tau_1`, and :math:`T > 7\tau_1`. The paper's
       :math:`p_2/p_1` is :math:`\tau_1/\tau_2`, which has no upper bound.
   * - \(12)
     - For :math:`t < T` the terms are garbled. For :math:`t \ge T` each term is
       :math:`k_n p_n (t - T)(e^{p_n T} - 1)`.
     - :math:`(1/T)(m_1^* + \sum_n (k_n/p_n^2) e^{p_n t})` for :math:`t < T` and
       :math:`(1/T) \sum_n (k_n/p_n^2)(e^{p_n T} - 1) e^{p_n (t - T)}` for
       :math:`t \ge T`.
   * - \(13)
     - :math:`t^* = T + \ln\left((e^{p_1 T} - 1)/(e^{p_2 T} - 1)\right)/(p_1 - p_2)`, which
       is :math:`2T - t^*`, before the end of the ramp.
     - :math:`t^* = T + \ln\left((e^{p_2 T} - 1)/(e^{p_1 T} - 1)\right)/(p_1 - p_2)`.
   * - \(14)
     - :math:`N = (1/T) \sum_n k_n p_n\, e^{p_n T}(e^{p_n T} - 1)`, which has the units of
       :math:`1/\mathrm{s}^3` rather than volts.
     - :math:`N = (1/T) \sum_n (k_n/p_n^2)(e^{p_n T} - 1)\, e^{p_n (t^* - T)}`.

The paper's accuracy claims
---------------------------

The paper reports, on its own nets, Elmore delay errors up to 140 %, S2P delay errors
under 5 % on over 700 nets and 1200 loads, and peak noise within 1 % (section 4). These are
the paper's figures. onpole reports its own errors of S2P, Elmore and 0.7 Elmore per net
class beside them, and they are not pass marks. The design review found ordinary nets on
which the paper's forms miss by more (rows 3, 14 and 18).

Checks
------

Each relation is checked in ``tests/test_s2p_derivation.py`` against a route that does not
use the closed form, apart from the path tracing, which tests/test_moments.py also compares
with a dense solve. You run them with
``.venv/bin/python -m pytest tests/test_s2p_derivation.py tests/test_moments.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Relation
     - Test
     - Independent route
   * - Path-traced :math:`y_1`, :math:`y_2` and Elmore delays
     - ``test_path_tracing_gives_total_capacitance_and_elmore``, and
       tests/test_moments.py::test_against_dense and ``test_held_victim_against_dense``
     - Shared path resistances of a four-node tree summed by hand, and the dense MNA
       solve of lines, trees, stars and held victims
   * - Padé coefficients from :math:`y_1` to :math:`y_4`
     - ``test_pade_reproduces_four_admittance_moments``
     - The fitted rational function expanded by long division, and the roots of its
       denominator by ``numpy.roots``
   * - Real, negative poles and positive branches
     - ``test_poles_are_the_gauss_nodes_of_the_branch_spectrum``
     - Gauss nodes and weights from the Jacobi matrix of 40 random RC admittances
   * - Order test and the exact pi load
     - ``test_order_of_small_nets`` and ``test_pi_load_from_three_moments``
     - A lone capacitor, 1 kohm into 50 fF, a pi and a two-section line, and 20 random
       pi loads recovered element by element
   * - Elmore bound of order zero
     - ``test_order_zero_bounds_every_elmore_delay``
     - Path-traced Elmore delays of 30 random trees, a single resistor at equality, and
       a net just inside the order-zero limit
   * - Two-branch realisation
     - ``test_two_branches_reproduce_the_moments``
     - Moments of the realised branches, and an exact two-branch star recovered
   * - [1/2] and [2/2] residues, predicted :math:`m_3^*`
     - ``test_one_two_residues_match_two_moments`` and
       ``test_two_two_residues_and_predicted_third_moment``
     - The pole form expanded by long division, and :math:`m_3^*` from the recurrence
       and from the residues
   * - Step response
     - ``test_step_response_against_state_space``
     - ``scipy.signal.step`` of the same rational transfer
   * - Ramp response for :math:`t < T` and :math:`t \ge T`
     - ``test_ramp_response_against_quadrature``
     - ``scipy.integrate.quad`` of the step response over the ramp's window
   * - 50 % delay
     - ``test_ramp_delay_against_dense_grid``
     - First crossing on a refined grid, including a [2/2] load that crosses 50 % three
       times
   * - Limits
     - ``test_step_limit`` and ``test_long_ramp_limit``
     - The step response's crossing on a refined grid, :math:`RC \ln 2` for one RC, and
       the exact relation and the Elmore delay at 7, 20 and 40 :math:`\tau_1`
   * - Normalisation
     - ``test_delay_scales_with_tau1`` and ``test_normalised_residues``
     - All times scaled by 3.7 and by 0.21, and the normalised response crossed on a
       refined grid
   * - :math:`t^*` and :math:`N`
     - ``test_peak_noise_against_dense_maximum``
     - Maximum of :math:`g` on a refined grid, within a relative :math:`10^{-6}`, for
       three pole pairs, four ramps, both signs of :math:`m_1^*` and both orders of the
       poles
   * - The paper's printed (13) and (14)
     - ``test_printed_peak_time_is_not_the_maximum`` and
       ``test_printed_peak_value_has_wrong_units``
     - :math:`g` at the printed time against :math:`N`, and the printed value with all
       times scaled by 10
   * - Delay table
     - tests/test_table.py
     - The root solve at points off the grid in all three axes and in the last
       interval, where the eight surrounding table values all differ
   * - :math:`m_1^*/T` bound
     - ``test_noise_bound_above_the_peak``
     - The two-pole peak, and the exact response of two coupled RC lines from the modes
       of their dense G and C matrices
