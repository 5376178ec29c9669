Icarus traps in the correction testbenches
==========================================

Two limits of Icarus Verilog 13 stopped the first run of ``correction_tb`` before any code was
compared.

* ``$fscanf`` cannot write into an element of a dynamic array. vvp reported each such argument as "a
  vpiConstant, not assignable" and left the vector unread. Each line is now read into plain task
  variables, which are then copied into the arrays.
* ``$isunknown`` on a concatenation of task variables returned 1 for fully known bits, so the first
  vector was rejected as holding an unknown digit. The same call on a module-level signal is correct.
  The vector check now compares the reduction XOR of the digits with ``1'bx`` using ``===``, and the
  reset test counts unknown output bits one at a time with ``!==`` against 0 and 1.

Missing, short and garbled vector files each stop the simulation with ``$fatal``, and vvp then exits
with 1, which the bench driver passes on.
