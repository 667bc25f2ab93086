==========================
Continuous integration
==========================

1. Stages
=========

.ci/run builds the project, signs it off and then runs the tests, in three
stages. Each stage prints its wall time and the CPU time of the processes
that it waited for (user and system, from the shell's own accounting).

.. list-table::
   :header-rows: 1
   :widths: 15 30 55

   * - stage
     - command
     - contents
   * - build
     - ``make``
     - virtual environment, device tables (96 ngspice sweeps), sizing,
       netlists and layouts
   * - sign-off
     - ``signoff run signoff/first_integrator.toml``
     - DRC, LVS and extraction of the six cells, every row of the
       specification at every corner on the extracted netlists (the short
       forms of sampler_sfdr, clock_gen and ota_settle), and the planted
       fault
   * - test
     - ``make test``
     - ``finsizer compare --extracted`` on the schematic at the points that
       a band or a check needs, with the extracted figures read from the
       sign-off run, and then pytest

No simulation runs twice in one CI run. compare simulates no extracted
netlist, the clock phases of the sampling-branch benches are simulated once
for each corner and sample, and the comparisons that only report run under
``make compare-corners`` and the full forms of the benches under
``make full-forms``, outside CI.

2. Times
========

The next table gives the times of .ci/run on clean clones with an empty
HOME, on this machine with 8 cores and pinned to 2 of them with
``taskset -c 0,1``. CPU times include the effect of sharing the cores, which
is large on 8 cores: the sign-off runs eight benches at a time, and
sampler_sfdr and ota_settle start two and three ngspice processes each.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - stage
     - 8 cores, wall
     - 8 cores, CPU
     - 2 cores, wall
     - 2 cores, CPU
     - c32fe08, 6 cores, wall
     - c32fe08, CPU
   * - build
     - 3.4 min
     - 9.6 min
     - 7.9 min
     - 13.1 min
     - 8 min
     -
   * - sign-off
     - 30.3 min
     - 199 min
     - 98.4 min
     - 194 min
     - 104 min
     -
   * - test
     - 3.0 min
     - 8.7 min
     - 4.3 min
     - 7.1 min
     - about 70 min
     -
   * - whole run
     - 36.7 min
     - 218 min
     - 110.6 min
     - 215 min
     - 183 min
     - 800 min

The 8-core run was made on commit c1ec525 and the 2-core run on commit
326e08e, which differs from it only in doc/ci.rst and README.md. Both ended
with SIGNOFF OPEN and exit 0, 985 tests passing and 13 listed misses. An
earlier 8-core run on commit 4e1ab1d took 44.2 min (257 min of CPU in the
sign-off) while the machine also ran other work, and failed one test that
listed the benches folder with its __pycache__, which 326e08e mends. The run
of c32fe08 is the one that the repair of these times started from (six
cores, 2026-12-23), and its stage times are those that it reported.

The plan asks for CI within 60 minutes on 2 cores. That is not met
(110.6 min), and it stands as a listed miss in README.md. The requirements hold CI to
60 minutes on 8 cores and 120 minutes on 2 cores, both of which the runs
above meet.

3. Sign-off stage
=================

In the 8-core run the spec check took 24.9 min and the planted fault
5.4 min, and in the 2-core run 85.7 min and 12.7 min. On 2 cores, read from
the times of the run folders, the OTA benches took 38 min (ota_settle 29 min
of them), the 30 runs of sampler_sfdr and sampler_ref 41 min, and clock_gen
7 min. The fault's build re-sized the copy of the project (about 2.5 min),
wrote again the netlists of clock_generator, tgate_in and tgate_ref and the
layouts of every cell but sc_cmfb, whose sizing entries it had changed, and
then ran sampler_sfdr at the four corners. The faulted branch gave 58.6 dB
at ss_hot and failed sfdr_corners at two corners, in both runs.
