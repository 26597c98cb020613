Design failures
========
Each note records a failure met while designing, its cause and its fix. The figures in the first
eight come from short ngspice decks run by hand on the schematic of the time, at the corner named,
and those decks were not kept. The later notes name the bench and the view (schematic or extracted)
of each figure; where a figure comes from a short deck run by hand, they say so, and those decks
were not kept either. The benches in benches/ measure the design as it is now.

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
   11-model-bins
   12-fn-bias-temperature
   13-trip-common-mode-step
   14-latch-speed
   15-top-cm-hysteresis
   16-enable-false-ones
   17-hold-inverter-leakage
   18-hold-timer-ratio
   19-tail-dead-band
   20-hysteresis-floor
   21-enable-overstress
   22-tail-diode-settling
   23-delay-wire-loads
   24-enable-falling
   25-hysteresis-spread
   26-latch-finger-grid
   27-enable-rising-stress
   28-output-mirror-gain
   29-gate-release-state
   30-offset-tail
