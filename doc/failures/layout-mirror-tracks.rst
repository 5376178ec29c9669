Right-hand switch bank on one track
===================================

The m-side switch bank takes the p side's net names through a mirror table, but the track heights were
looked up by the m-side names, which the track lists do not hold. Every m-side track then fell on the
same height, and outm, tam, tbm, bam and bbm were shorted. The lookup now maps the names back first.
