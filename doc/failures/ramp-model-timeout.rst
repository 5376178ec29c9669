Ramp and model runs past signoff's time-out in CI
=================================================

The clean-clone ``.ci/run`` of commit 03083e8, which changed only documents and the lock's copy, ended
SIGNOFF FAIL on signoff/tayres.toml: rows swing and sndr had no value. All four ``ramp`` runs and the
``model`` command at ss_hot had not finished after signoff's default 30 minutes; ``agreement`` at tt
finished in 28.9 minutes and ``model`` at ss_cold in 28.6. Cause: ``make test`` runs both large
configurations on every core at once, with the small ones beside them (18 runs on 8 cores), and the
machine ran more slowly than in the run of commit 273da03 (that whole ``.ci/run`` took 3589 s; this one
about 95 minutes), although no circuit, bench, model or Makefile changed between the two commits: the
``pipeline`` runs took 58 to 63 minutes against 36 to 41. ``signoff sim signoff/tayres.toml ramp
--corner tt`` alone on the idle machine after that run took 732 s of one core (swing 0.518 V),
against 459 s in the run of commit c418dbf.

Fix: ``ramp``, ``model`` and ``agreement`` in signoff/tayres.toml allow 60 minutes a run, as
``pipeline`` and ``mdac_startup`` in signoff/mdac.toml already do. No bench, limit or sample count
changed. The plan's section on CI cost also asks that ``make test`` run at most nproc simulations at
once; it does not yet, and that change is left for the work on CI cost.

In the clean-clone ``.ci/run`` of commit 7c1bdfb after the fix (exit 0, 5868 s on 8 cores), the
``ramp`` runs took 28.0 to 31.3 minutes, ``model`` 32.1 (ss_hot) and 36.9 (ss_cold), ``agreement``
28.8 and ``pipeline`` 58.0 to 63.4, each timed from its run folder's files; swing read 0.526 V at
ff_cold and sndr 60.96 dB at ss_cold.
