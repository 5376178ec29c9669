Main job run before the core was drawn
======================================

Once signoff/tayres.toml listed the core with its layout, every whole-stage bench needed
build/layout/core.gds. On a clean clone `make` ran the ``residue`` bench straight after the netlists,
found no layout, and `.ci/run` stopped there. The ``residue`` target now depends on ``layout`` as
``test`` and ``crossings`` do, so the core is drawn before any bench that simulates its extraction.
