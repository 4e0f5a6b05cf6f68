DDCC model
==========

The model replaces each transistor DDCC of the filter with a Verilog-A device
(``model/ddcc.va``, module ``ddcc_va``), so that the calibration bench and long
records need no transistor DDCC. An AC run of the model's filter takes 4 s against
48 s for the extracted one. Its filter (``model/filter.sp``) keeps the
transistor filter's passive network: it instantiates ``biquad_rc`` of
``circuits/biquad.sp``, so the kit's own rhigh strings (with their body
capacitance), the cap_cmim integrator capacitors and the transistor trim banks are
exactly those of the transistor filter. Only the four DDCCs and the bias block are
replaced. The model's parameters are not typed in. The ``model`` bench measures
them on the extracted DDCC at the run's own corner, compiles the model with OpenVAF
in its run folder, and compares the model's cutoff with the transistor filter's.

Equations
---------

Each half of the DDCC (p and n) obeys the equations below. Voltages are taken
against vcm, and i_x is the current that leaves x.

=================== =========================================================================
part                equation
=================== =========================================================================
follower            tau du/dt + u = a1 v_y1 - a2 v_y2, with tau = 1/(2 pi f_p)
x output            v_x = clamp(u) - R_x i_x - L_x di_x/dt
z output            i_z = k_z i_x + C_zx dv_x/dt + C_zy1 dv_y1/dt - v_z/R_z - C_z dv_z/dt
                    - g_cm v_cms - clamp current
y inputs            i_y1 = C_y1 dv_y1/dt + C_y1y2 dv_y2/dt,
                    i_y2 = C_y2y1 dv_y1/dt + C_y2 dv_y2/dt
noise               W + K/f^n in power on u and on z, each half on its own
=================== =========================================================================

The clamp holds the x source between V_low and V_high with a soft knee of 2 mV, and
a conductance of 4 uS beyond the same range holds z inside it. Both
are negligible more than 20 mV inside the range. The fb inputs carry no equation,
because every instance of the filter ties fb to x and the follower gains are
measured that way. The model draws no supply current. The output impedance of x is
inductive (L_x), because the follower's loop gain falls with frequency. It adds a
phase lag of about 1 % of a radian at 150 Hz across R1, which is a sixth of the
follower's own lag, so it is kept.

Parameters
----------

Every parameter comes from one block deck (``ddcc.sp`` in the run folder): an
extracted DDCC fed by the bias block at the run's corner, its y inputs and z
outputs held at vcm through 0 V sources, fb tied to x, and x loaded by an ideal
29.5 Mohm resistor (R1 of section A, without body capacitance, so that x keeps only
its own). Five AC runs drive y1, y2, a current into x, z and the common-mode sense,
each differentially except the last. A DC sweep moves z across the supply. Each
figure is read from the complex response at the fit frequency, one half's share of
the differential one.

============ ================================ =========== =========== ===========
parameter    read from                        tt          slow        fast
============ ================================ =========== =========== ===========
a1           x over y1, load taken off        0.97068     0.97020     0.96761
a2           x over y2, sign reversed         1.0021      1.0014      1.0005
f_p          phase of x over y1 and over y2,  2484 Hz     2282 Hz     1894 Hz
             mean of the two
R_x, L_x     x over the injected current,     30.3 kohm,  16.1 kohm,  122.3 kohm,
             load taken off                   167 H       242 H       232 H
k_z          real part of z over x current,   0.99601     0.99784     0.98768
             y1 held
C_zx         imaginary part of the same       2.373 pF    2.921 pF    2.280 pF
C_zy1        z with y1 driven, less the part  -3.048 pF   -3.456 pF   -2.612 pF
             that x explains
R_z, C_z     z admittance, y held             1.63 Gohm,  3.00 Gohm,  0.69 Gohm,
                                              12.23 pF    13.41 pF    11.05 pF
g_cm         z current over cms at 1 Hz       52.4 nS     48.1 nS     52.1 nS
C_y1, C_y2   each input's own current         5.021 pF,   5.403 pF,   4.648 pF,
                                              8.452 pF    9.305 pF    7.690 pF
C_y2y1       y2 current with y1 driven        0.271 pF    0.160 pF    0.298 pF
C_y1y2       y1 current with y2 driven        0.000 pF    0.000 pF    0.001 pF
V_low,       z voltage where its current      0.093 V,    0.074 V,    0.139 V,
V_high       leaves its line by 1 nA          0.519 V     0.487 V     0.782 V
fit          frequency of the last fit        151.40 Hz   99.10 Hz    271.91 Hz
============ ================================ =========== =========== ===========

The figures are from the runs of ``make model-records`` (below) on the extracted DDCC with
the nulling resistor, with the filter at code 10. The fit is the same as in a sign-off run.

The follower is not a single pole. Its fitted pole falls from 2.5 kHz at 150 Hz to
lower values above, so the bench fits three times: at 150 Hz, then at the model's
own cutoff, then at the new cutoff. At fast the filter sits near 274 Hz at code 10,
and a single fit at 150 Hz left the model 3.6 % high. Note that the capacitance
that the DDCCs add to the integrator nodes matters most. At tt the model reads
18 % high without C_z and 5.6 % high without the y input capacitance.

The noise densities are measured only for the long records (``MODEL_RECORDS``
contains noise). The follower's density is read at x with the load in place, and
that of z with the load at 1e15 ohm, so that z carries its own output stage and
common-mode devices alone. Each is fitted as W + K/f^n: W is the power at 500 Hz,
and K and n match the excess over W at 1 Hz and 30 Hz. The exponent is needed
because at fast the follower's density falls as about 1/f^1.8 from 8 Hz to 60 Hz,
where the noise of the bulk resistors turns over. A sign-off run leaves the noise
at zero.

Filter model
------------

The subcircuit ``filter_model`` in ``model/filter.sp`` is wired as ``filter`` in
``circuits/filter.sp``, with vcm made inside at half the supply as the bias block
gives it.

=========== ===================================================
port        use
=========== ===================================================
vdd, vss    supply, which also drives the trim bank inverters
inp, inn    differential input, common mode near vdd/2
outp, outn  differential output
t0 to t4    trim code, at vss or vdd
=========== ===================================================

To use it, include in this order the corner's models, the trim bank
(``circuits/trim_bank.sp`` or the run's netlist), ``circuits/biquad.sp``,
``circuits/filter.sp``, ``model/filter.sp`` and a parameter file, and load the
compiled model before the circuit is read::

    xfilter vdd 0 inp inn outp outn t0 t1 t2 t3 t4 filter_model

    .control
    pre_osdi ddcc.osdi
    .endc

The parameter file defines ``ddcc_NAME`` for every parameter of ``ddcc_va``. A
command bench fits its own at its corner with the procedures of
``benches/model_fit.tcl``, which the model bench uses too. In the run folder, with
the run's header, netlist (ddcc, bias and trim_bank in the bench's cells) and
supply::

    model_fit::characterise $header $netlist $root $vdd {}
    model_fit::compile $root
    model_fit::write_parameters [model_fit::fit 150.0] 150.0

A deck that measures none of its own can include ``model/typical.sp``, a copy of
the tt run's file. Compile the model in your run folder with ``openvaf model/ddcc.va -o
ddcc.osdi``. The model uses none of cross, timer, transition, idtmod or absdelay,
which OpenVAF compiles into wrong results.

What the model leaves out
-------------------------

The model is small-signal in the band, with hard limits. It has no preset (the
bulk and integrator reset), no start-up, no supply current and no mismatch, and its
fb inputs are open. Its parameters hold at the corner, supply and temperature of
the run that measured them, so a deck at another temperature must fit its own. The
block deck loads x with section A's R1 only, and the other three positions (R2 of
12 Mohm in section A, 21 Mohm in section B) see the same parameters. The cutoffs
below agree within 1.1 % with this in place.

Model bench
-----------

The ``model`` bench (``benches/model.tcl``) runs the block deck, fits the
parameters, compiles the model, runs the model's filter and then the transistor
filter with the fixture, input network and 1 pF load of the ``ac`` bench, from
0.5 Hz to 20 kHz at 40 points a decade, and compares their cutoffs (3 dB below the
gain at 1 Hz). It prints ``fc_error_pct``, both cutoffs and every parameter. The
code is 10, or ``trim_code`` when you set it with ``--at``, or the code that the
replica asks for when ``MODEL_CODE=expected`` is set. The model_agreement row holds
fc_error_pct within -3 % to +3 %.

======= ============ ================= ============== ==========
corner  model        extracted DDCC    fc_error_pct   wall time
======= ============ ================= ============== ==========
tt      151.40 Hz    149.84 Hz         +1.040 %       70 s
slow    99.07 Hz     98.43 Hz          +0.648 %       62 s
fast    273.03 Hz    272.22 Hz         +0.298 %       61 s
======= ============ ================= ============== ==========

The figures and wall times are from the model bench of the clean-clone CI run of revision
e053784, with all 8 cores busy. An earlier run by hand at tt, two runs side by side, spent
31 s of its 98 s in the block deck (six operating points), 8 s in the three passes of the
model's filter and 48 s in the transistor filter.

The planted fault ``model_no_y_capacitance`` (``tests/cases``) takes the y input
capacitance out of the model, and the model_agreement row catches it: at tt the
model reads 159.53 Hz against 149.92 Hz, +6.41 % (``signoff sim`` of the model bench
at tt on a patched copy of the project).

Records on the model
--------------------

These records are outside CI. Each run is the model bench with more to do: it fits
the model in its own folder and compares it with the transistor filter as a
sign-off run does, and then runs the model alone for the records. The figures
below are from the model, fitted to the extracted DDCC, except where a column says
extracted.

THD and noise
~~~~~~~~~~~~~

``make model-records`` runs ``MODEL_RECORDS="thd noise" signoff sim
signoff/taifilt.toml model --corner tt,slow,fast -j 2 --out build/model-records``
(407 s on two cores beside another make target). The THD is read as in the thd bench, at 10 Hz over the last
two of three periods, at code 10 and the corner's own supply. The noise is
referred to the input from ``v(outp,outn)``, and its total is taken from 1 Hz to
150 Hz as in the noise bench.

===================== ========== ========== ==========
figure                tt         slow       fast
===================== ========== ========== ==========
THD, 50 mVpp          0.0001 %   0.0000 %   0.0010 %
THD, 100 mVpp         0.0006 %   0.0001 %   0.0040 %
THD, 200 mVpp         0.0030 %   0.0004 %   0.0160 %
THD, 300 mVpp         0.0091 %   0.0014 %   0.0346 %
THD, 400 mVpp         0.0224 %   0.0046 %   0.0544 %
noise, 1 to 150 Hz    178.2 uV   226.2 uV   311.8 uV
same, extracted       175.2 uV   227.6 uV   359.2 uV
density at 1 Hz       67.2 uV    40.8 uV    176.6 uV
density at 10 Hz      17.3 uV    15.0 uV    40.5 uV
density at 150 Hz     18.3 uV    30.9 uV    15.6 uV
density at 500 Hz     173 uV     452 uV     69.7 uV
===================== ========== ========== ==========

Densities are per square root of a hertz. The full spectra from 0.5 Hz to 1 kHz
are in ``noise_density.dat`` of each run folder.

The THD record fails as a record of the filter. The model's only nonlinearity is
its output clamp, so its THD grows only as the z nodes approach the clamp. At
200 mVpp and tt it reads 0.003 %, against 0.022 % and 0.051 % for the extracted
filter at 0.9 V and 0.55 V (thd rows of the sign-off run), whose distortion comes
from the bulk-driven pair and the class-A output stage. Use the transistor
filter for THD.

The extracted figures are from ``signoff sim signoff/taifilt.toml noise --corner
tt,slow,fast -j 2 --out build/sim-noise`` (90 s, beside a CI run), the noise bench at code 10 on the
extracted DDCC. The model is 1.7 % high at tt and 0.6 % low at slow, and 13 % low
at fast, where the follower's noise is not a power law (see Parameters). At slow
and fast the filter at code 10 has its cutoff at 99 Hz and 274 Hz, so the band from
1 Hz to 150 Hz is not the calibrated one there.

Cutoff over temperature and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-temperature`` runs ``MODEL_CODE=expected signoff sim
signoff/taifilt.toml model --corner tt --at temp=0,35,70 --at vdd=0.55,0.6,0.9 -j 2
--out build/model-temperature`` (355 s on two cores beside another make target). Each
run fits the model at its own temperature and supply, and sets the code that the replica's R_rep and unit
capacitor ask for at that temperature (the expected code of the cutoff bench, which
the search must find within one code). It is not yet the code of a search on the
model, because the calibration bench on the model is not built. The transistor
filter runs at the same code beside it.

====== ====== ===== ============== ============== ===========
temp   vdd    code  model          extracted      difference
====== ====== ===== ============== ============== ===========
0 C    0.55 V 8     147.42 Hz      145.75 Hz      +1.14 %
0 C    0.6 V  8     147.22 Hz      145.55 Hz      +1.15 %
0 C    0.9 V  8     146.19 Hz      144.62 Hz      +1.08 %
35 C   0.55 V 11    151.99 Hz      150.38 Hz      +1.07 %
35 C   0.6 V  11    151.75 Hz      150.13 Hz      +1.08 %
35 C   0.9 V  11    150.67 Hz      149.00 Hz      +1.12 %
70 C   0.55 V 14    159.15 Hz      159.38 Hz      -0.15 %
70 C   0.6 V  14    158.59 Hz      158.52 Hz      +0.04 %
70 C   0.9 V  14    156.64 Hz      154.99 Hz      +1.06 %
====== ====== ===== ============== ============== ===========

The ideal codes are 7.60, 10.82 and 14.36 at 0 C, 35 C and 70 C, and rounding to
a whole code moves the cutoff by up to 1 %. The model follows the extracted filter
within 1.2 % at every point. Both read 3.3 % to 6.3 % above 150 Hz at 70 C, where
the followers are slowest and their excess phase raises the sections' Q.
