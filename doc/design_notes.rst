Design notes
============

Each entry records a design failure met while building Reslume, its cause and the fix.

Simulation budgets
------------------

Measured budgets are recorded here with the run that gave them.

Failures and fixes
------------------

Bench decks ran their transient twice
   ngspice in batch mode runs the netlist's analysis again after a ``.control`` block that has its own ``run``. Every bench deck now ends its control block with ``quit``, which halves the CPU time of each bench.
