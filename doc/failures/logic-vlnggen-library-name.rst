Co-simulation library came out as a hidden file
===============================================

What failed
  Building the search for ``d_cosim`` with ngspice's vlnggen script from the
  two ``.sv`` sources finished without an error, but no
  ``taifilt_cal_cosim.so`` appeared in ``build/cosim``.

Cause
  vlnggen names the library and its object folder after the first argument
  that ends in ``.v``. With only ``.sv`` files it finds no name, so it writes
  ``.so`` and ``_obj_dir``. It also exits with status 0 when Verilator fails,
  and ngspice takes any argument that starts with a dash as its own, so
  ``--top-module`` cannot be passed through it.

Fix
  The build renames ``.so`` to ``taifilt_cal_cosim.so``, which also makes a
  failed build stop there. Verilator finds the top module by itself, because
  only ``taifilt_cal_cosim`` is not instantiated. The run of
  ``benches/blocks/logic_cosim.sp`` prints ``code = 10`` and
  ``cycles = 178``.
