ngspice control-language traps met in the benches
=================================================

Each of these made a bench print a wrong or empty figure before it was mended.

* ``>`` and ``<`` in a ``let``, ``if`` or ``while`` line are taken as output redirection. The benches
  use ``gt``, ``lt``, ``ge`` and ``le``.
* ``if $name eq word`` never holds for a string. Phases and loop modes are numbered instead.
* ``meas ... find v(a,b)`` finds no vector. Each output is measured alone and the difference taken.
* Every ``op`` or ``ac`` starts a new plot, so a ``let`` vector from before it is out of reach.
  Values that must outlive an analysis are kept with ``set``, and other plots are read as
  ``{$plot}.node``.
* ``$&name`` gives six significant digits. An operating point that needs a hold accurate to a
  microvolt cannot be set that way, which is why the holds of ``loop`` and ``noise`` correct themselves
  from the outputs rather than being searched for.
* A ``.save`` list restricts every later analysis too: the ac runs need ``save`` of the injection
  nodes, and ``.noise`` needs ``save all``.
* ``repeat $count`` does not take a variable.
* ``meas`` inside ``.control`` prints ``name = value`` lines, which the sign-off reads as figures.
