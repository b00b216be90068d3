Design failures
===============

Each note in this folder records one thing that did not work during design, with its cause and the fix or
the reason that it is still open. Every figure in the notes on the analog blocks comes from an ngspice simulation
made on 2026-12-23 while designing (2026-12-24 for the notes on the model, the note on the whole
circuit at ss_cold_hv, the note on solver tolerances and the note on residue settling), of the schematic or, where the note says so, with si_memory extracted
from its layout. Most were made with the committed benches through signoff
sim at the corner that the note names. The doubler and comparator figures also come from design benches of
the stage that are not committed (a held-current source into the doubler, the comparators as its loads, and
the residue taken by a diode-connected memory), and the whole-circuit figures from the convert and adc16
benches with the circuit as it stood then.
The supply-ripple attempts also split the supply in copies of the ripple testbench that are not
committed, with one group of blocks on a second, quiet source of the same voltage.
The notes on the model come from runs of the model bench through signoff sim, with si_memory
extracted, from hand runs of its fit deck with ngspice, and from the fitted model in Icarus with one
parameter changed at a time.
The notes on the controller's flow come from runs of OpenROAD-flow-scripts through flow/run.sh, made on
2026-12-24.
The note on the convergence and run time of the adc16 bench comes from runs of that bench through signoff
sim on 2026-12-24 and 25, in part in a scratch copy with current probes at the memories, as the note
describes.
The note on the largest step of the ripple and hold benches comes from runs of those benches through
signoff sim on 2026-12-24 and 25 in scratch clones with the decks changed, as the note describes.
The note on the CI budget comes from the runs of .ci/run that it names and from hand runs with ngspice of
copies of decks from run folders of signoff sim, on 2026-12-25.
The notes on the test pin on the whole circuit and on the hold error in conversion come from runs of the
testfreeze and adc16 benches through signoff sim on 2026-12-25, in part in scratch copies with more
probes or with the circuit changed as each note describes.

.. toctree::
   :glob:

   *
