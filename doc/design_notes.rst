.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design notes
============

1. Failures and fixes
---------------------

Each entry below is a failure met while building the first cut, with its cause and the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The whole-macro decks took 5 to 8 minutes to parse before any analysis.
     - A parameter on a subcircuit (w={wp} in the decoder's gates, ncol on the wordline loads) makes ngspice expand the kit device subcircuit, with its binned models and expressions, once more for every instance. A chain of 1,200 devices parsed in 36 s with parameters and 3.4 s without.
     - Every subcircuit of the macro is written with literal sizes. The decoder has one gate subcircuit for each size, and the wordline loads are rwlload15, wwlload15 and wwlload16.
   * - In the read bench no wordline rose, although RWL_EN and the address reached the decoder.
     - On an instance line of more than 100 nodes, ngspice's parameter pass takes a node named like the parameter vdd for that parameter, so the decoders' supply was a floating net.
     - The row path and column subcircuits take their supply as VPWR.
   * - A bench that ran several transients with reset and alterparam hung after the first.
     - d_cosim runs Icarus through a VVP simulation that cannot be reused after reset ("This VVP simulation has already run and can not be reused"), and ngspice then waits for ever.
     - Every bench with the controller runs one transient. The read bench puts its four cases into two neighbouring columns that read two rows.
   * - The whole-macro transient ran at about 1.7 s of CPU per nanosecond of circuit time.
     - About 4,500 kit devices are evaluated at every time point, ngspice cuts the truncation tolerance to 1 when XSPICE devices are present, and the sparse solver is slow at this size.
     - The macro decks use KLU, xtrtol=7 (the usual tolerance), no operating point (uic, with the cells set by .ic and the controller in reset while the supplies settle), and in the pattern benches device bypass.
   * - The first rising CLK edge after time zero was not seen by a d_cosim counter in a trial deck.
     - d_cosim takes its first input event as the initial state.
     - The controller is held in reset for the first clocks of every bench, so no access starts on that edge.
   * - The write bitlines in the column carried only the 32 full cells, about 51 fF instead of 95 fF at fs_hot.
     - The other 96 rows of the column have no full cell in the bench, and their pass-gate drains were left out.
     - The column holds wblload, 96 pass-gate drains on each write bitline.
   * - ngspice comparisons on AC results in the rblcap bench were silently false.
     - Vectors from an AC analysis stay complex after imag(), and a complex value never passes an if.
     - Every figure of that bench is taken through real().
   * - The read bench's error count failed with "ambiguous input redirect".
     - In a .control block, > and < are redirections.
     - The comparisons use gt and lt.
