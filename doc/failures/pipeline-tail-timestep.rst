Time step stalled by the bench-side stages
==========================================

The first `pipeline` deck with the correction logic stopped at 111 ns with "timestep too small". The
ideal stages 3 to 10 on the bench side decided through hard comparisons in B-sources, and once the
logic's bridges had tightened the truncation error, a held residue crossing a threshold stalled the
time step. Each decision is now a 1 mV wide tanh step (benches/pipeline_tail.spice), and the deck ran
through with every code equal to the ideal code (first cut at tt with stand-in comparators, outside CI).
