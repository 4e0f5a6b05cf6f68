Operating point at slow with the zero cancel
============================================

What failed
-----------

Once the zero cancel was added to the DDCC, ngspice found no operating point at
slow in the ``ac`` and ``zero`` benches, and at tt in some of them. Gmin and
source stepping failed and the run fell back to a transient operating point,
which left the bias off (vcm near 0.10 V, the DDCC bias inputs near 8 mV), so
every figure of the run was wrong. The runs were ``signoff sim`` of ``ac``,
``zero`` and ``loop`` at tt and slow.

Cause
-----

Dynamic gmin stepping reached 1e-12 S and then failed at its last step, or
folded near 1.5e-13 S with gmin set lower. At 0 C the bulk nodes and the
follower gate node are held by less than 1e-12 S, so removing gmin moves them
by a large step. The cap_cmim model puts 55 mohm in series with its top plate,
and a top plate on such a node left the matrix close to singular. The outcome
changed with small changes to the netlist, which points at the pivoting as much
as at the circuit.

Fix
---

The coupling capacitor of the follower has its top plate on x, the zero bench
senses the z currents on 1 ohm resistors in place of 0 V sources, and the
solver options are ``itl1=1000 pivtol=1e-20 pivrel=1e-6``. The ``ac`` and
``zero`` benches then converge at tt, slow and fast. The ``loop`` bench still
falls back at slow for stages 1 to 3, and the cutoff bench retries its AC run
with other pivot settings when it falls back. Both are listed as open.
