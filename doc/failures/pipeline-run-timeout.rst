Pipeline runs past signoff's time-out in CI
===========================================

The first clean-clone `.ci/run` with signoff/mdac.toml (commit 49f46c7) left all four `pipeline` runs
unmeasured: each had not finished after signoff's default 30 minutes. Three stages over 20 periods
take about 12 minutes of one core, and CI runs both large configurations on every core at once, so
the load stood near 20 on 8 cores (two extra `pipeline` runs of the design work were also running).
The `pipeline` bench now allows 90 minutes a run and `mdac_startup` 60. In the clean-clone run of
273da03 each `pipeline` run took 36 to 41 minutes, and the whole `.ci/run` 3589 s.
