Design failures
===============

Each note records a failure met while designing the first cut, its cause and its fix. The figures
in them come from short ngspice decks run by hand on the schematic of the time, at the corner
named, and those decks were not kept, except in the note on the drawn core, which names the
signoff runs it comes from. The benches in benches/ measure the design as it is now.

.. toctree::

   01-cascode-bias
   02-latch-low-node
   03-fold-node-capacitance
   04-short-channel-mirrors
   05-nmos-gm
   06-dc-sweep-latch
   07-output-mirror
   08-device-bypass
   09-output-paths
   10-latch-finger-mismatch
