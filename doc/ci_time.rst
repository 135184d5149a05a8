CI time
=======

Every transient bench simulates the whole PGA on transistors, with the OTA and the bias extracted
and the logic on the kit's cells, one ngspice thread a run. signoff runs the simulations side by
side on all the machine's cores.

In the CI run of 2026-12-25 on commit 7ae16dd, on eight cores, the whole of CI took 2,326 s. That is
past the 30-minute aim, and part of it is not the project's own load: ``make crossings`` ran beside
it at a lower priority for most of its length. The PGA's spec check took 1,979 s of wall time for
15,626 s of simulation, its three planted faults 219 s more, and the drawn OTA and bias, with DRC,
LVS, extraction and their own rows and faults, a few minutes before it. The first CI run with five
corners, the same day on the commit before the bias's finger fix, spent 1,960 s in the PGA's spec
check under the same shared load. A run on the next commit, 422fdea, which changed only documents
and the pending list, had the machine to itself and took 2,069 s, still past the aim.

.. list-table:: Wall time of each bench in that run, summed over its runs
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - gainerr
     - 50
     - 4,256
   * - thd
     - 5
     - 3,785
   * - loop
     - 20
     - 2,646
   * - func
     - 20
     - 2,489
   * - cmstart
     - 10
     - 855
   * - noise
     - 5
     - 653
   * - ctrl_gates
     - 5
     - 389
   * - settle
     - 5
     - 300
   * - sampler_ron
     - 5
     - 129
   * - startup
     - 10
     - 111
   * - vcmfb_sweep
     - 5
     - 13

Against the first landing, the fifth corner ff_hot adds a quarter to every bench, ``gainerr`` runs 50
samples instead of 40, and the loop and noise benches now start with a six-period transient that
finds the levels they hold, so a loop run costs about 130 s instead of 50 s. ``cmstart`` is new. No
bench was shortened to fit the aim. CI prints this table for every run (``tools/bench_times.tcl``).
