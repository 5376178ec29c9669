d_cosim check deck passing on a failed measure
==============================================

The first run of ``benches/correction_cosim_check.sp`` read the seventh code at 2.65 us, past the end
of the 2.6 us transient. That measure failed, so the last ``let`` line of the error sum could not be
evaluated and the sum kept the value of the line before it. The deck printed ``cosim_errors = 0``
although one code had not been read.

The run now ends at 2.8 us, and every measured code is first set to -1, so a measure that fails leaves
a value that counts as an error. The deck was checked both ways: with the run cut to 2.5 us it prints
``cosim_errors = 1``, and with hi and lo of stage 2 swapped in the d_cosim input vector it prints
``cosim_errors = 3``.
