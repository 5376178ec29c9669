Whole run past 30 minutes with every leaf extracted
===================================================

With every leaf drawn and extracted (the core, both bootstrapped switches, both reference switches,
the comparator, the clock buffers and the bias generator, in the stage and in its load copy), the
whole-stage transients slowed by about half. ``signoff run signoff/tayres.toml -j 4`` at a print step
of T/2000 (0.1 ns at 5 MS/s), beside the small configurations, took 370 to 413 s for each ``residue``
run, 152 to 230 s for each of the 24 ``step`` runs and about 730 s for each ``ramp`` run: about
10,000 s of simulation in those benches alone, before the model's and the faults' runs; its spec
checks took 4,429 s on the four cores. On the six cores that ``make test`` gives the whole stage's
configuration that is about 49 minutes, more than the 30 minutes that .ci/run may take (an estimate
by the number of cores; no whole .ci/run was made at T/2000).

The print step caps ngspice's time step, and at T/2000 the cap, not the error control, set most
steps. The ``step`` run of signoff/tayres.toml at ss_hot (every leaf extracted), run again by ngspice
in a copy of its folder with only the print step changed:

============ ========== ============= ========
Print step   error_mv   error_60ns_mv time (s)
============ ========== ============= ========
T/2000       0.421403   0.694324      139
T/1000       0.421227   0.694144      90
============ ========== ============= ========

The error moved by 0.0002 mV, against the 0.02 mV that a coarser step may move it, so the
whole-stage transients went to T/1000 (attempt 1). The whole .ci/run of commit 9a2c864 on a clean
clone with an empty HOME on 8 cores then took 2,343 s, still past 30 minutes: 142 s for the main job
(``make``), and 2,175 s for signoff/tayres.toml on six cores, whose runs added up to about 12,200 s
(``step`` 2,948 s in 25 runs, ``ramp`` 2,256 s, ``startup`` 1,430 s, ``model`` 1,320 s, ``residue``
1,151 s, ``offset`` 783 s, ``agreement`` 642 s, ``clock_load`` 555 s, ``loop`` 505 s). The longest
single run was ``model`` at ss_hot (719 s), then ``agreement`` (642 s) and ``ramp`` (585 s).

The same ``step`` run at ss_hot from that clone (its vbcm diode already 1.6 um wide), once more with
the print step alone changed:

============ ========== ============= ========
Print step   error_mv   error_60ns_mv time (s)
============ ========== ============= ========
T/1000       0.433889   0.704025      70
T/500        0.433892   0.704071      53
============ ========== ============= ========

The slew rates that the model reads moved by 0.02%. Fix (attempt 2): every whole-stage transient (benches/staircase.spice for ``residue``,
``step``, ``ramp``, ``startup``, ``aperture``, and the settling transient of ``loop`` and ``noise`` in
benches/operating_point.ctl) prints at T/500, 0.4 ns at 5 MS/s and 0.2 ns at 10 MS/s; ngspice's own
error control still shortens the step on every edge. The block benches keep their finer steps
(T/4000 to T/20000), where edges are timed to tens of picoseconds. The ratio of 70 s to 53 s
left too little margin on its own, and the two cores of the small configurations stood idle for the
last 22 minutes of the run, so ``make test`` now gives signoff/tayres.toml a run on every core while
the small configurations still run beside it two at a time; they end after about 14 minutes.

The whole .ci/run of commit 7cd8aed then took 1,486 s, and of d1af4ad, which changed only
documents, 1,812 s: the machine ran every bench about a fifth slower (the main job's ``residue`` at
tt took 182 s against 117 s), which left no margin. Fix (attempt 3): the whole-stage transients print
at T/250 (0.8 ns at 5 MS/s), and .ci/run no longer runs the main job (``make``) before ``make test``,
which runs the same ``residue`` bench among the rest. The ``step`` run at ss_hot of d1af4ad's clone:

============ ========== ============= ========
Print step   error_mv   error_60ns_mv time (s)
============ ========== ============= ========
T/500        0.433892   0.704071      51
T/250        0.433231   0.703040      43
============ ========== ============= ========

The error moves by 0.0007 mV and the slew rates by 0.03%. The time of the whole .ci/run after these
changes is in the README.

The same run showed the ``ota`` bench at ss_cold taking 489 s against 33 s at ss_hot, and the bench
runs at ss_cold four times in a whole run (its own row, ``model``, ``model_static`` and the bias
fault's ``model_static``). Its window search swept the input from zero to 100 mV either way in 40 uV
steps, and beyond the window each point, with the outputs against the rails, needed ngspice's gmin
stepping (6,004 times in the run). The search now sweeps in 1 mV steps, then 250 steps up to the
first point past 0.7 V: ``signoff sim signoff/tayres.toml ota --corner ss_cold`` runs both of its
conditions in 131 s, with static_error_mv 0.13965 (0.139646 before) and the input against swing that
the model reads within 0.05 uV.
