Efficiency, attempt 6
=====================

Change: as attempt 5, with the nfet_01v8's on-resistance at 0.4 of the cascode's (nfet_01v8
208 um, cascode 390 um).

Run: ``signoff sim signoff/trice.toml pa --corner tt,ss_hot --at vpa=0.9,1.2 --samples 0`` on a
scratch copy of commit 4269419 with only that change.

Result: 19.1 % at tt and 0.9 V, 20.0 % at tt and 1.2 V, 12.5 % at ss_hot and 0.9 V, 11.8 % at
ss_hot and 1.2 V, against 18 %. Against attempt 5 it gained under 0.1 dB of output power at
tt and ss_hot and lost 0.1 to 0.5 points of efficiency.
