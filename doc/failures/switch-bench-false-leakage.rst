False hold leakage in the switches bench
========================================

The first window for the plate current in hold overlapped the test-current step, so the plate's own
charging current read as 2 nA of leakage. The window now ends before the step.
