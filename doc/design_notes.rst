Design notes
============

Each entry is a design failure met while building TRICE, with its cause and the fix. Figures
name the run that made them. Scratch runs were made with copies of the project's decks and are
not kept.

Cascode current at ss
---------------------

The nfet_g5v0d10v5 cascode, with its gate on the 1.62 V rail at ss, saturates far below the
Class-E peak switch current of 3.6·Veff/R. A DC operating point of the pair (nfet_01v8 120 um
under nfet_g5v0d10v5 250 um, drain at 1 V) gave 11.1 mA at ss and 85 C, 13.4 mA at ss and
-40 C, and 18.4 mA at tt. The drain charge equivalent Q(Vpk)/Vpk from 0 to 3.65 V measured 0.89
fF per um of cascode width at ss and 1.07 fF/um at ff. Because the charge limit and the current
need both scale with 1/R, no choice of R lifts the ratio. The sizing script prints the ratio of
the pair's current at ss (1.62 V, 85 C and -40 C, drain at 1 V) to the peak current at vpa
1.2 V. With the first cut (nfet_01v8 164 um under nfet_g5v0d10v5 400 um, R 91.4 ohm) it is 0.39
at 85 C and 0.48 at -40 C. The switch then runs current-limited with 0.4 to 0.55 V on the drain
while it conducts, and the ss_hot rows of output power and efficiency are missed.

Attempts at ss_hot, vpa 0.9 V (pout_0v9 needs 3 dBm, efficiency 18 %):

1. First cut, network and switch as the script sized them (R 91.4 ohm, cascode 400 um):
   -0.78 dBm and 9.8 %, scratch run of the pa deck with stand-ins for the detector and
   comparators, measured by ``benches/pa_post.py --no-curve``.

Midpoint voltage
----------------

At R 114 ohm a 60 um nfet_01v8, sized where its conduction loss equals the driver's CV²f, gave
1.4 dBm at tt. Doubling it gave 3.4 dBm. The cause is the midpoint voltage, which subtracts from
the cascode's gate drive while the cascode saturates. The script now also holds the nfet_01v8's
on-resistance to half the cascode's.

Short drain pulse
-----------------

With the MIM shunt capacitor set to the required shunt capacitance less the switch's charge
equivalent from 0 V, the drain pulse rang back early. The charge equivalent counts the channel
and midpoint charge spent below about 1 V, which the drain of a current-limited switch does not
revisit. 300 fF of MIM beyond that value raised the scratch figures at vpa 0.9 V from 3.63 to
4.07 dBm and 17.8 to 20.4 % at tt, and from -0.78 to 1.30 dBm and 9.8 to 14.9 % at ss_hot.

Driver edges and duty cycle
---------------------------

The first driver (last stage 16/36 um) gave 104/70 ps edges and 57 % duty cycle into 0.25 pF,
because pfet_01v8 drives about 3.4 times less per um than nfet_01v8 here and the path to the
gate's fall was slower at three of four stages. A larger last stage with a p to n ratio of 2.3
to 2.9, and the four devices on the falling path 12 % over the taper, gave 50.0 %. Edges of
40 ps at 10 to 90 % on both sides into 0.25 pF need about 7 mW, against a budget of 3.5 mW, so
the fall (the switch's turn-off) was given 39 ps at 10 to 90 % and the rise 39 ps at 20 to 80 %.
The driver then takes 4.8 mW at tt.

Charge deck with no junction areas
----------------------------------

A charge deck with an nfet_g5v0d10v5 whose junction areas were zero stopped with "timestep too
small". Every device in the script's decks now has its junction areas.

Time step at clock edges in the system bench
--------------------------------------------

The system bench stopped with "timestep too small" at the first clock edge after the burst
began (50 ns), with a maximum step of 5 ps, whenever the sequencer's outputs drove the
sky130_fd_sc_hd buffers through dac_bridge. Without the buffers, or with a maximum step of 20
ps, it ran. A bisection of the deck's options found that a charge tolerance of 1e-16 (the
default is 1e-14) lets it through, so the system deck sets ``chgtol=1e-16``. The typical run then
takes 6 minutes.
