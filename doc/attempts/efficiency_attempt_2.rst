Efficiency, attempt 2
=====================

Change: the MIM sized on the energy-equivalent swing capacitance above the knee, 11 mW at the
drain (R 83.1 ohm), the trap centred over the MIM corners and a leaner driver, on the schematic
with ideal supplies (the netlists of commit 2e9a7c4, cascode 440 um).

Run: ``signoff sim signoff/trice.toml curve --corner tt,ss_hot --at vpa=0.9,1.2 --samples 0`` on
commit 2e9a7c4. The whole ``signoff run`` of that commit gave the same figures.

Result: 22.6 % at tt and 0.9 V, 23.9 % at tt and 1.2 V, 15.8 % at ss_hot and 0.9 V, 14.7 % at
ss_hot and 1.2 V, against 18 %.

Analysis (``doc/design_notes.rst``, Cascode current at ss): driven by an ideal gate pulse at
ss_hot (a scratch copy of the pa deck of commit 2e9a7c4), this PA alone gives 23.4 % at 0.9 V and
20.0 % at 1.2 V. The switch gate's own charging power at 1.62 V, about 1.65 mW, takes that to
17.8 % and 16.5 % before any driver loss.
