Mirror and cascode strips crossing the channel
==============================================

The mirror drains come down and the cascode sources go up on metal1 into the channel between the two
PMOS rows, where each net has its own metal2 line. With the cascode row centred, a cascode source stub
lay within 0.1 um of a mirror drain stub of another net, which Magic flagged as metal1 spacing (met1.2).
The script now shifts the cascode row to the offset that leaves the widest gap between the two sets of
strips, searched over the sizes in the table, so the row follows the sizes when they change.
