Design notes
============

Each entry is a design failure met while building TRICE, with its cause and the fix. Figures
name the run that made them. Scratch runs were made with copies of the project's decks and are
not kept.

Cascode current at ss
---------------------

The nfet_g5v0d10v5 cascode, with its gate on the 1.62 V rail at ss, saturates far below the
Class-E peak switch current of 3.6·Veff/R. In scratch ngspice decks on the kit's combined
library (commit 0472ca5), a DC operating point of the pair (nfet_01v8 120 um under nfet_g5v0d10v5
250 um, drain at 1 V) gave 11.1 mA at ss and 85 C, 13.4 mA at ss and -40 C, and 18.4 mA at tt.
The same decks measured the drain charge equivalent Q(Vpk)/Vpk from 0 to 3.65 V, from a 1 ns
drain ramp with the gate low, as 0.89 fF per um of cascode width at ss and 1.07 fF/um at ff.
Because the charge limit and the current need both scale with 1/R, no choice of R lifts the
ratio. The sizing script prints the ratio of the pair's current at ss (1.62 V, 85 C and -40 C,
drain at 1 V) to the peak current at vpa 1.2 V. For the extracted switch (nfet_01v8 164 um under
nfet_g5v0d10v5 400 um, R 83.1 ohm), ``python3 model/size_network.py`` on commit d345394 prints
0.36 at 85 C and 0.44 at -40 C, against 0.74 at ff and 85 C. The switch then runs
current-limited near the cascode's knee while it conducts, and the ss_hot rows of output power
and efficiency are missed.

Attempts at ss_hot (pout_0v9 needs 3 dBm at 0.9 V, efficiency 18 % at 0.9 and 1.2 V). The
first was a scratch run of the pa deck of commit 0472ca5 with stand-ins for the detector and
comparators, measured by ``benches/pa_post.py --no-curve``. Attempts 2 to 4 are ``signoff sim
signoff/trice.toml curve --corner tt,ss_hot --at vpa=0.9,1.2 --samples 0``, attempt 2 on commit
2e9a7c4 and attempts 3 and 4 on scratch copies of that commit with only the change named. The
full ``signoff run`` on commit 2e9a7c4 gave the same figures for attempt 2. Attempts 5 and 6 are
``signoff sim signoff/trice.toml pa --corner tt,ss_hot --at vpa=0.9,1.2 --samples 0`` on the
extracted cells, attempt 5 on commit 4269419 and attempt 6 on a scratch copy of that commit with
only the change named. They are lower than attempt 2 mostly because the bond wires cost 0.14 to
0.36 dB (the table under the supply bond wires below) and the extracted switch had to be
narrowed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt 0.9 V
     - tt 1.2 V
     - ss_hot 0.9 V
     - ss_hot 1.2 V
   * - 1. First cut (R 91.4 ohm, cascode 400 um, MIM from Q(Vpk)/Vpk)
     - 3.63 dBm, 17.8 %
     - 4.76 dBm, 17.2 %
     - -0.78 dBm, 9.8 %
     - not run
   * - 2. MIM from the swing above the knee, 11 mW at the drain (R 83.1 ohm), trap centred,
       leaner driver (the netlists of commit 2e9a7c4)
     - 4.65 dBm, 22.6 %
     - 6.56 dBm, 23.9 %
     - 1.88 dBm, 15.8 %
     - 2.90 dBm, 14.7 %
   * - 3. As 2 with 12 mW at the drain (QL 1.7, cascode 490 um, nfet_01v8 204 um)
     - 4.90 dBm, 22.0 %
     - 6.88 dBm, 23.7 %
     - 2.05 dBm, 15.0 %
     - 3.05 dBm, 13.9 %
   * - 4. As 2 with the MIM at the whole 0.685/(ωR), the switch not subtracted (outside the
       specification's form)
     - 4.58 dBm, 22.9 %
     - 6.71 dBm, 26.1 %
     - 2.12 dBm, 17.0 %
     - 3.46 dBm, 17.0 %
   * - 5. Extracted cells with the supply bond wires, the cascode at the whole charge allowance of
       the extracted switch (400 um, nfet_01v8 164 um), MIM 271 fF
     - 3.88 dBm, 19.6 %
     - 5.54 dBm, 20.3 %
     - 0.66 dBm, 12.8 %
     - 1.52 dBm, 11.9 %
   * - 6. As 5 with the nfet_01v8's on-resistance at 0.4 of the cascode's (208 um, cascode
       390 um)
     - 3.97 dBm, 19.1 %
     - 5.63 dBm, 20.0 %
     - 0.71 dBm, 12.5 %
     - 1.61 dBm, 11.8 %

Analysis: driven by an ideal gate pulse at ss_hot (a scratch copy of the pa deck on commit
2e9a7c4), the PA of attempt 2 alone reaches 23.4 % at 0.9 V and 20.0 % at 1.2 V. Adding back
only the switch gate's charging power at 1.62 V (about 1.65 mW) gives 17.8 % and 16.5 %, below
the row before any driver loss. A further 1 dB of output power needs 13.9 mW at the drain, and
``python3 model/size_network.py --p-drain-mw 13.9`` on commit d345394 stops there, because the
resistance after the resonator has fallen to 50 ohm, where the L-match and the trap in its shunt
arm vanish. The product of the cascode's on-resistance and its drain charge is set by the kit
and the charge check, and the pair's current at ss and 85 C is 0.36 of the Class-E peak current
at vpa 1.2 V in the sizing script's table (``python3 model/size_network.py`` on commit d345394),
whatever R is. We therefore hold ``pout_0v9`` and ``efficiency`` at ss_hot as out of reach on
the present form, with their best figures in ``signoff/pending``.

Midpoint voltage
----------------

In scratch runs of the pa deck of commit 0472ca5 at R 114 ohm, a 60 um nfet_01v8, sized where
its conduction loss equals the driver's CV²f, gave 1.4 dBm at tt. Doubling it gave 3.4 dBm. The
cause is the midpoint voltage, which subtracts from the cascode's gate drive while the cascode
saturates. The script now also holds the nfet_01v8's on-resistance to half the cascode's.

Short drain pulse
-----------------

With the MIM shunt capacitor set to the required shunt capacitance less the switch's charge
equivalent from 0 V, the drain's off-state pulse ended early and rang back up before turn-on.
The charge equivalent counts the channel and midpoint charge spent below the knee (the midpoint
voltage at the peak, 0.79 to 1.42 V over the corners of ``python3 model/size_network.py`` on
commit d345394), which the drain of a current-limited switch never gets back. In scratch runs of
the pa deck of commit 0472ca5, 300 fF of MIM beyond that value raised the output power at tt and
vpa 0.9 V from 3.63 to 4.07 dBm and the efficiency from 17.8 to 20.4 %. The script now sizes
the MIM on the energy-equivalent capacitance of the swing above the knee, measured with ngspice
on the switch netlist, while the charge equivalent from 0 V stays the pass/fail check.

HD2 rule and the trap
---------------------

With the trap's notch exactly on 2f0, the low MIM corner detuned it, and the script's HD2
margin failed at the higher drain powers. The notch is now centred between the MIM corners
(L_t·C_t·(2ω)² = 1.04).

Scratch runs against signoff
----------------------------

Scratch decks of commit 2e9a7c4 run without signoff's compatibility mode (ngbehavior=hsa) gave
0.15 dB less output power than signoff at ss_hot. The sizing script now starts ngspice with the
same lines.

Driver edges and duty cycle
---------------------------

Driver figures come from a scratch bench of the two driver cells into a kit nfet_01v8 load
(``signoff sim`` on a scratch configuration of commit 0472ca5) and, for the second pass, from
scratch copies of the pa deck on commit 2e9a7c4. The first driver (last stage 16/36 um) gave
104/70 ps edges and 57 % duty cycle into 0.25 pF, because pfet_01v8 drives about 3.4 times less
per um than nfet_01v8 here and the path to the gate's fall was slower at three of four stages. A
larger last stage with a p to n ratio of 2.3 to 2.9, and the four devices on the falling path
12 % over the taper, gave 50.0 %. Edges of 40 ps at 10 to 90 % on both sides into 0.25 pF need
about 7 mW, against a budget of 3.5 mW, so the fall (the switch's turn-off) was given 39 ps at
10 to 90 % and the rise 39 ps at 20 to 80 %. The driver then took 4.8 mW at tt.

The second pass traded the rise (turn-on at zero voltage matters less) for power. A last stage
of 36/32 um with a skewed taper gave a 113 ps rise, a 47 ps fall, 53 % duty at tt (57 % at
ss_hot) and 3.6 mW. A 30 um last-stage pfet reached only 1.51 V at ss_hot with a 150 ps rise and
gave -0.2 dBm. Skewing the NAND pull-up and first pull-down with 1.2 to 1.5 um devices made the
low phase vanish, so the switch stayed on (16 mW from vpa, -50 dBm out). The skew is held to a p
to n ratio of 2.8 in the inverters, with a balanced NAND. These depart from the architecture's
driver budgets of 50 ± 3 % duty and 40 ps edges on purpose.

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
default is 1e-14) lets it through, so the system deck set ``chgtol=1e-16`` until commit a80de16.

With KLU and an 8 ps step the deck no longer stalls without it. ``signoff sim signoff/trice.toml
system --corner tt,ss_cold,ss_hot,ff_hot`` on commit a80de16 gave no window error at any corner,
and ``system_detuned`` likewise. A scratch copy of the tt run of the working tree before that
commit took 117 s of CPU without the tighter tolerance against 237 s with it, over 78,286
against 138,511 time points, with the same window bits. The tighter tolerance had been setting
the step everywhere, not only at the clock edges.

From commit abdff2b the system deck's largest step is 20 ps, which at ss_hot moved det -
det_ref after the first and second strobes by under 0.03 mV against 8 ps and took 77 s of CPU
against 95 s (scratch copies of the CI run of commit 45bc597). The RF clock in the system and
detuned-part decks also runs only from 6 ns before each burst until just after its strobe,
because nothing after a decision is read. The detuned-part deck keeps 8 ps, because its output
power is measured in the settled window.

Comparator input stage
----------------------

The planned comparator, a PMOS StrongARM with the threshold capacitor stacked on det_ref, failed
in simulation. An LVT PMOS pair large enough for the offset budget (about 40 um² a device) kicked
det up by about 0.2 V and the floating reference by 0.35 V at the strobe and decided wrongly with
9 mV of overdrive. A regular pfet_01v8 pair needs more than 1.1 V of gate drive at ss_cold. The
comparator now has two matched 2 pF flying capacitors whose top plates are sampled to a
common level of 0.56 vdd. The det capacitor's bottom plate is sampled to thr and the reference
capacitor's to vss, and at stack both move onto det and det_ref. The NMOS StrongARM then sees
common + det - thr against common + det_ref, decides near common + det_ref (about 1.0 V at
ss_cold, in strong inversion), and both inputs share one charge-sharing gain.

The figures in this section come from ``signoff sim signoff/trice.toml cmp`` (20 samples where
a sigma is given) on scratch variants of the comparator of commit 2e9a7c4, which are not kept.

Further failures on the way, each with its fix:

- The det switch at 0.73 V had several times the resistance of the det_ref switch at 0.14 V, so
  kickback became more than 30 mV of offset. The stack switches now open before the strobe, so
  both inputs float as identical chains while the latch decides.
- Transmission gates at the common level (0.91 V on 1.62 V) barely conducted at ss_cold. All
  switches are LVT.
- Top and bottom plates released together let the bottom plate move through the thr pin's 1
  kohm and gave 5 mV at ff_hot. The bottom switches now open two gate delays later.
- The NAND latch loaded the StrongARM's outputs unequally with its state, and tt decisions went
  the wrong way. Inverter pairs now sit in front of the latch.
- Drain-to-gate feedback of the floating gates cancelled most of the input difference, leaving
  the cross pair's mismatch to decide (9.3 mV sigma over 20 samples). 12 fF neutralization and
  20 fF cross capacitors bring it to 2.8 mV.
- A 0.5 ns preset in the comparator bench left q undefined at ff_hot, because the operating
  point starts the latch metastable. The bench presets for 3 ns before the burst.

Curve shorter than the test program
-----------------------------------

The first typical curve (``make curve`` on commit 4172ece, vpa 0.45 to 1.8 V) runs from -1.47 to
7.98 dBm, because the current-limited switch gains little above 1.2 V. The planned high
threshold at 11 dBm lay outside it, and the curve reader refused it. The test program now puts
thr_hi at the curve's 7.5 dBm level, above the highest output at 0.9 V (4.89 dBm at ff_hot in the
full ``signoff run`` on commit 2e9a7c4) plus the detector's 2 dB.

Measurement slips in the benches
--------------------------------

- The pa post script refused a correct record, because the settling window of exactly 147 RF
  periods ended on the enable's fall and a strict time comparison failed by rounding. It now
  allows 1 ps.
- The first detuned-part run stopped on ``meas ... avg v(det,det_ref)``, which ngspice does not
  take as a vector in a measure. The deck now forms the difference with ``let`` first.
- The comparator's level search repeated that slip, and its new vectors in the const plot were
  not kept, because ngspice creates a const vector only while that plot is current. The search
  now forms the difference with ``let`` and creates its vectors up front.
- With the pa deck at a 4 ps step, one ff_hot sample placed the enable's fall 60.00 ns after its
  rise, on the end of the settling window, and the post script refused the record. The enable
  now stays high for 60.9 ns.
- The trap fault first produced no catch, because its detector difference lay far below the
  typical curve and the post script stopped with no figure at all. It now prints the output
  figures and leaves out only the detector ones, which then report no value.
- The datasheet's waveform plot kept the pa deck's old enable time (5.1 ns) after commit abdff2b
  moved the enable to 0.43 ns and ended the run at 53 ns, and refused the record because its
  settled window ran to 55.1 ns. The plot script now finds the enable where the record's pa_on
  rises, as the pa post script does, and its test case gained a pa_on column and was moved in
  time by the same 4.67 ns.

Supply bond wires and decoupling
--------------------------------

With vdd and vpa fed through 1 nH and 0.1 ohm, the PA lost 0.9 to 1.2 dB at typical. The vpa
decoupling sat behind its 9.7 ohm damping resistor, so the feed coil's RF current had no low
path to ground and vpa rippled by 278 mV peak to peak at tt and 0.9 V. On vdd the cascode bypass
(6.6 pF) resonated with the bond wire near 2 GHz, just under the clock. The fix puts six MIMs
(10.7 pF) directly on vpa, adds a damped bank of twice that behind 1.86 ohm, and gives vdd a
damped 19.8 pF bank behind 2.05 ohm in trice_drv. Each damping resistor is a third of the bond
wire's impedance against all its decoupling.

The figures are ``signoff sim signoff/trice.toml pa --corner tt,ss_hot --at vpa=0.9,1.2
--samples 0`` on the schematic of commit 59cc6d3, before the driver and switch changes below.
The first two rows are scratch copies of that commit with the vpa decoupling of commit 9c4a8fc
and no vdd bank, the first also with ideal sources in place of the bond wires. The ripple is a
``meas tran pp v(vpa)`` from 40 to 60 ns added to the second row's deck.

.. list-table::
   :header-rows: 1

   * - Supplies
     - tt 0.9 V
     - tt 1.2 V
     - ss_hot 0.9 V
     - ss_hot 1.2 V
   * - Ideal sources, old decoupling
     - 4.63 dBm, 22.5 %
     - 6.57 dBm, 24.1 %
     - 1.87 dBm, 15.8 %
     - 2.92 dBm, 14.9 %
   * - Bond wires, old decoupling
     - 3.71 dBm, 16.1 %
     - 5.34 dBm, 16.6 %
     - 0.70 dBm, 11.1 %
     - 1.59 dBm, 10.1 %
   * - Bond wires, direct and damped decoupling (committed)
     - 4.49 dBm, 21.2 %
     - 6.36 dBm, 22.4 %
     - 1.60 dBm, 14.5 %
     - 2.56 dBm, 13.4 %

Scratch copies of commit 59cc6d3 tried other banks (``signoff sim signoff/trice.toml pa --corner
tt --at vpa=0.9 --samples 0``). The vdd damping alone, with the old vpa decoupling, gave
3.87 dBm. With the direct vpa bank, a damped bank of 12 MIMs behind 2.0 ohm gave 4.48 dBm, 18
behind 2.0 ohm 4.48 dBm, 24 behind 1.0 ohm 4.55 dBm, and 12 behind 4.8 ohm 4.34 dBm. The
clock-parked-high bench with the bond wires gives a drain peak of 3.53 V at ff_hot and vpa 1.2 V
on the schematic of the same commit (``signoff sim signoff/trice.toml park_high --corner ff_hot
--samples 0``), far below the 8 to 10 V first estimated, because the driver turns the switch off
gradually and the resonator and match damp the coil's dump.

Driver gate short of the rail at ss_cold
----------------------------------------

The drvout bench (the clock through 50 ohm into trice_drv and the drawn trice_drvout, loaded by
the switch's nfet_01v8 and 20 fF) found that at ss_cold the switch gate stopped at 0.28 V and
never reached 10 % of vdd, so the fall time had no value. The minimum-size NAND pull-up rose
slowly at -40 C, pre rose late, and its high pulse was too short to reach vdd. A wider xn1
(2.2 um) fixed it but cut the duty cycle at tt from 52.6 to 49.7 %, and a wider xp1 to restore
the duty brought the stall back. A NAND of 2.5 um devices with xn1 at 1.8 um fixes it with 50.8 %
duty at tt, 54.0 % at ss_hot and 58.1 % at ss_cold, and a fall of 59.9 ps at ss_cold. These
figures are ``signoff sim signoff/trice_drvout.toml trice_drvout --corner tt,ss_hot,ss_cold`` on
commit 59cc6d3 and on scratch copies of it with the driver changes named, the last with the
driver of commit 3d8f730. On the schematic pa bench (``signoff sim signoff/trice.toml pa
--corner tt,ss_hot --at vpa=0.9 --samples 0`` on the same two netlists) the new NAND cost
0.14 dB at tt and 0.16 dB at ss_hot against the first driver. Loaded by the narrower switch's
164 um nfet_01v8, the drvout bench gives 51.2, 54.6 and 58.9 % duty and a fall of 56.2 ps at
ss_cold on commits 3d8f730, f2a7c6a and a80de16.

Switch from its extracted netlist
---------------------------------

The first drawn switch (cascode 440 um, nfet_01v8 184 um, the sizes of commit 59cc6d3) exceeded
the 536 fF drain-charge allowance at ff_hot and vpa 0.9 V, while its schematic met it. Most of
the excess is coupling from the drain strips to the mid strap and to the cascode gate bar. Metal
1 at the strip ends only would lower it, but would leave li in series along each strip, which
the capacitance-only extraction would not see, so the full strips were kept. The sizing script
now reads the extracted netlist (``make extract``), and sized the cascode to 400 um, the
nfet_01v8 to 164 um, the bypass to four 27.39 um MIMs and the shunt MIM to 271 fF. The
drain-charge row then reads 528.2 fF at ff_hot and 0.9 V (``signoff sim signoff/trice_sw.toml
trice_sw --corner ff_hot --at vpa=0.9,1.2`` on commit a80de16).

In the CI run of commit a982354 the rows ``pout_0v9`` (2.80 dBm) and ``efficiency`` at 1.2 V
(16.26 %) are missed at ss_cold. On the schematic, ``signoff sim signoff/trice.toml pa --corner
ss_cold --at vpa=0.9 --samples 0`` gives 3.42 dBm with the first switch (a scratch copy of
commit 59cc6d3 with the driver of commit 3d8f730) and 2.80 dBm with the new sizes (a scratch
copy of commit f2a7c6a without the drawn cells' layout keys). The narrower switch therefore
costs 0.63 dB at ss_cold, and the extracted wiring itself costs almost nothing once the sizes
follow it. Attempt 6 in the table above was the one recorded attempt to win it back and gained
0.05 dB at ss_cold in its scratch copy of commit 4269419.

Run time of the extracted pa deck
---------------------------------

One extracted pa run at ss_hot (``signoff sim signoff/trice.toml pa --corner ss_hot --at
vpa=0.9 --samples 0``) took 51 s on commit 3d8f730, because Magic writes the switch as 162
finger devices. From commit 4269419 the models configuration simulates the same netlist with its
parallel fingers merged into the schematic's two devices (``tools/merge_fingers.py``), and the
same run took 28 s and gave 0.03 dB more output power. The pa deck's largest step went from 2 to
4 ps in commit 59cc6d3. The same command at tt on that commit, and on scratch copies of it at 2
and 3 ps, showed that 3 and 4 ps moved the output power by at most 0.002 dB, the efficiency by
0.004 points and HD2 by 0.07 dB, while a run took 32 and 25 s against 47 s.

Most of a pa run is spent in the two comparators, which hold 142 of the core's 174 transistors:
a scratch copy of the ss_hot run of ``signoff sim signoff/trice.toml pa --corner ss_hot --at
vpa=0.9 --samples 0`` on commit cd2c904 took 25.1 s of CPU, and 4.2 s with the comparators
taken out, over the same 61,786 Newton iterations. They are the detector's load and stay. In
scratch copies of the same run, KLU in place of Sparse 1.3 gave identical figures in 21.0 s, so
the models configuration sets ``klu``. Commit 2d2c81c then cut what no figure reads:

- The burst ends 1 ns after the strobe (51 ns after enable) and the run 53 ns after it starts,
  because the detector is read over the period before the strobe and the settling check ends
  there. The switch's peak falls in the first period after enable, not at turn-off.
- The clock starts at 0.1 ns and the enable 0.8 of a period after its first edge, the same phase
  as before, in place of 2.8 periods later.
- The step. Scratch copies of the CI run of commit 45bc597 at ff_hot and vpa 1.2 V, where HD2 is
  worst, gave with a largest step of 4, 5, 6, 7, 8 and 10 ps:

  .. list-table::
     :header-rows: 1

     * - Step
       - CPU
       - Output power
       - HD2
       - det - det_ref
       - Detector error
     * - 4 ps
       - 21.3 s
       - 6.300 dBm
       - -31.26 dBc
       - 182.77 mV
       - -0.953 dB
     * - 5 ps
       - 18.0 s
       - 6.301 dBm
       - -31.40 dBc
       - 182.88 mV
       - -0.950 dB
     * - 6 ps
       - 15.8 s
       - 6.303 dBm
       - -31.57 dBc
       - 183.04 mV
       - -0.947 dB
     * - 8 ps
       - 12.7 s
       - 6.311 dBm
       - -32.00 dBc
       - 183.48 mV
       - -0.939 dB
     * - 10 ps
       - 10.3 s
       - 6.309 dBm
       - -32.52 dBc
       - 183.72 mV
       - -0.929 dB

  HD2 has not converged at 4 ps either, and reads low as the step grows, by 0.74 dB at 8 ps.
  The detector figures move by under 1 mV and 0.02 dB. The nominal runs, which give every row but
  the two detector rows, therefore run at 5 ps, and the 160 mismatch samples, which feed only
  the detector rows, at 8 ps (the deck reads the kit's mismatch switch). At tt and 0.9 V, 8 ps
  against 4 ps moved HD2 by 0.26 dB and the detector difference by 0.19 mV.

Layout first cuts
-----------------

- trice_sw's vss label first sat on the switch's tap ring, which put a 20 um metal 2 strap in the
  source path. It now sits on the bypass's metal 3 bottom plate.
- Cut rows that started off the 5 nm grid were snapped edge by edge into 0.175 um cuts (ct.1,
  mcon.2). The row origin is now snapped first.
- The first planted layout fault joined its metal 1 plate under the cascode gate bar and
  shorted d to vdd, so LVS caught it instead of the drain-charge row. The plate now starts past
  the tap ring.
- The extracted detector difference is 6 to 7 % below the schematic at every corner
  (``signoff sim signoff/trice_det.toml trice_det --corner tt,ss_cold,ss_hot,ff_hot`` on commit
  f2a7c6a, and on a copy of that configuration without its layout key). Almost all of it is
  capacitance on the tap node, mostly xctap's bottom plate and the tap route. The detector's band
  row is set around the schematic and still holds (242.8 mV at ff_hot against a floor of
  235.4 mV).

Test thresholds after extraction
--------------------------------

The typical curve made from the extracted cells (``make curve`` on commit 95320b0) spans -2.0 to
6.6 dBm, and the PA gives 0.66 dBm at ss_hot and 4.21 dBm at ff_hot at 0.9 V (the CI run of
commit a982354). The thr_hi level of 7.5 dBm lay outside the curve, and the thr_lo level of 1 dBm
lay above the ss_hot part. The test program now puts thr_lo at -1 dBm, between the weakest good
part and a detuned one, and thr_hi at 6.4 dBm, above the strongest part at 0.9 V plus its
detector error. The detuned part gives -1.98 dBm at typical (``signoff sim signoff/trice.toml
system_detuned --corner tt --samples 0`` on commit a80de16).

Planted circuit fault
---------------------

The trap fault was first aimed at ``pout_0v9``, which already fails at ss_hot and so cannot turn
from passing to failing. It is aimed at ``hd2``, which the faulted trap moves from -36.4 to
-10.4 dBc at typical and 0.9 V (``signoff sim signoff/trice.toml pa --corner tt --at vpa=0.9
--samples 0`` on the schematic, in a copy of commit f2a7c6a without the drawn cells' layout keys
and in the same copy with the fault's patch).

Crossings
---------

``make crossings`` on commit f2a7c6a (``doc/crossings.rst``) gave no window error at any of the
five crossings, and the enable edge stepped across one RF period moved no figure at tt by more
than 0.004 V of drain peak. Two cases miss:

- At vdd 1.98 V with vpa 1.2 V the PA gives up to 8.3 dBm (ff_cold), and the detector difference
  lies above the top of the typical curve, which ends at 6.6 dBm where the typical switch
  saturates. The detector error has no value there. Extending the curve needs a typical part
  that reaches 8 dBm, which this switch does not.
- At ss with low passives and at ff, 85 C with vdd 1.62 V, the output power at 0.9 V is 0.65 and
  2.17 dBm. Both lie in the current-limited regime of the ss_hot attempts.

Comparator offset at ss_cold
----------------------------

With cmp_offset run at every corner and the two rows at the thresholds' levels added, the CI run
on commit daf9a0a gave 3 sigma bands of -2.7 to +10.4 mV near zero, +1.6 to +15.2 mV near
-1 dBm and +0.3 to +13.0 mV near 6.4 dBm at ss_cold, 20 samples each. The sigma was about
2.2 mV. Without mismatch (``signoff sim signoff/trice.toml cmp --corner ss_cold --samples 0`` on
the same commit) the offsets are +4.2, +9.1 and +7.2 mV.

Scratch copies of the cmp deck of commit daf9a0a at ss_cold, without mismatch, found the cause
inside trice_cmp:

- With det and det_ref from ideal sources and the second comparator removed, the offset near
  zero stayed at 4.2 mV, so the detector was not the cause.
- A first decision of "det high" in place of the bench's "det low" moved the offset from +4.2
  to -3.7 mV, also with 194 ns of sampling. The comparator leaned toward its previous decision.
- The floating gates fell from 1.0 V to about 0.72 V during the decision, which left the pair
  near its threshold at -40 C. The latch then regenerated slowly, both outputs sagged together
  and q could read wrong within about 3 mV of the trip point.
- At the threshold levels, the 2 pF flying capacitors did not fully reset through the
  top-plate switches in the 14 ns that the level searches sample after their clearing strobe.

Attempts, with the nominal offsets near zero, near -1 dBm and near 6.4 dBm from ``signoff sim
signoff/trice.toml cmp --samples 0`` (attempt 1 on a scratch copy of commit daf9a0a, attempt 2 on
commit d494011):

1. Common raised from 0.56 to 0.65 vdd and the top-plate switches doubled. ss_cold went to
   -0.8, +0.3 and +1.4 mV, but ff_hot moved to +4.5, +5.8 and +6.6 mV, because the top switches'
   injection divides differently on the det side, which sees the thr pin's 1 kohm. Rejected.
2. Kept. Neutralization capacitors from 12 to 24 fF, so that the gates stay high enough through
   the decision, and the top-plate switches doubled (nfet 8 um, pfet 16 um). Nominal offsets
   -0.8, +1.4 and +1.7 mV at ss_cold and within 2 mV at every corner. Decision time improved at
   every corner (1.00 ns at ss_cold). In a scratch copy of the commit, the offset after a "det
   high" decision is -1.2 mV against -0.7 mV after "det low". With 20 samples the 3 sigma bands
   were -7.7 to +5.1, -4.9 to +7.7 and -5.8 to +7.7 mV at ss_cold, and -7.5 to +5.6, -6.7 to
   +6.2 and -5.9 to +6.4 mV at tt (``signoff sim signoff/trice.toml cmp --corner ss_cold,tt`` on
   commit d494011). The system bench at tt gave no window error. In the CI
   run of commit a982354 the widest bands over the four corners reached -7.9 mV (ss_hot), +7.9
   and +8.3 mV (ff_hot).

Three limits of the cmp bench were found on the way. The level searches sampled for 14 ns
after their clearing strobe, the offset search read q 2.4 ns after strobe where the sequencer
latches it 10 ns after, and the bench tested only after a "det low" decision, so a hysteresis
showed up as a one-sided offset. The first and last are mended from commit c80e9ea (below).

Behavioural model against the transistors
-----------------------------------------

The first model took the pair as one DC table I(vg, vd) with the drain charge of a gate-low
ramp, and a stiff vpa at the feed coil. Its bench (``signoff sim signoff/trice.toml model``,
extracted switch, vpa 1.2 V, on the working tree before commit 0a1655f) read 6.26 dBm at tt
against 5.53 dBm on the pa deck, and 2.56 against 1.53 dBm at ss_hot. Two scratch copies of the
pa deck of commit 0a1655f at tt and 1.2 V found the causes:

- An ideal vpa source in place of the package bond wire gave 5.80 dBm. The feed coil's RF
  current returns through trice_net's two vpa banks and the bond wire, which the model did
  not have. The model now carries the bond wire (read from the pa deck), the direct bank and
  the damped bank (both measured at the corner in the charge deck).
- A zero-volt source in series with the switch drain gave its current. On the transistor
  trajectory, the pair table plus dq/dt reproduced it except at the switching edges, and the
  switch dissipated 7.27 mW against 6.83 mW from the table. The midpoint (about 0.6 pF) sits
  near 0.12 V while the switch is on, charges from the drain through the cascode after
  turn-off while the drain is still low, and is discharged through the nfet_01v8 at turn-on.
  A single-node table returns that charge to the drain instead. The model now carries the
  midpoint as a node, with the nfet_01v8 swept with its drain tied to the midpoint, the
  cascode swept with the nfet_01v8 off, and the midpoint capacitance from its admittance at
  100 MHz with the drain at 2 V.

With both, the bench gave errors of 0.002 to 0.211 dB over the four corners at vpa 0.9 and
1.2 V in the CI run of commit a982354, the largest at tt and 1.2 V, where the model now reads
0.21 dB low. The one-dimensional midpoint charge leaves about 36 fF of gate-to-midpoint and
47 fF of drain-to-midpoint coupling out, which a scratch check of the midpoint equation on the
transistor trajectory of commit 0a1655f showed.

A one-way cascode table in the model's tests
--------------------------------------------

A made-up pair for the model's energy test first had a cascode that conducts one way only,
written as a table. Below the table's drain range the bilinear extension was no longer
monotonic, and the solver stalled. The test now uses an analytic pair through the model's switch
interface. The pair tables from the block runs are monotonic enough and solve without trouble.

pa_en in the sequencer's constraints
------------------------------------

pa_en is a static tester level that passes to pa_on through one gate. A first SDC gave that
path a 5 ns ``set_max_delay``, and OpenSTA subtracted pa_on's output delay from it, so the path
showed -2.97 ns of slack while it takes 0.97 ns (``signoff sim signoff/trice.toml seq_flow`` on
the working tree before commit 72315b4). The SDC now declares pa_en a false path.

Comparator offset after both earlier decisions
----------------------------------------------

The cmp bench searched every trip point after a "det low" clearing decision only. From commit
c80e9ea it searches both comparators of the bench in the same runs. xcmp_a is cleared to "det
low" with its pin 30 mV above its test threshold, and xcmp_b to "det high" with its pin 30 mV
below. Both are the same cell, so every sample draws both. The rows ``cmp_offset_after_high``,
``cmp_offset_thr_lo_after_high`` and ``cmp_offset_thr_hi_after_high`` hold xcmp_b's figures
beside the three rows of xcmp_a. Three things changed on the way, each found in scratch copies
of the bench on commit 0066400:

- With 14 ns of sampling after the clearing strobe, the flying capacitors still held the
  clearing decision. Near zero at ss_cold the offsets read +1.6 and -2.2 mV after "det low" and
  "det high", against -0.7 and -1.0 mV with 54 ns. With 30 ns they are within 0.15 mV of the
  54 ns figures, so every search run now samples for 30 ns. The part samples for 40 ns.
- With the tone off during the clearing strobe, xcmp_b's pin had to sit 30 mV below ground
  whatever its test threshold, and its offset near 6.4 dBm read 1.1 mV lower at ss_cold. The
  level searches now clear with the tone on.
- Read at the strobe instant, det - det_ref carried ripple that the comparator, behind its stack
  switches, does not see. The offset near 6.4 dBm at ss_cold moved over 3.1 mV as the strobe was
  stepped in quarter RF periods. The searches now take the mean over the RF period before the
  strobe, which leaves 1.2 mV of that movement. The bench strobes at one phase of the RF, and the
  part at any, so up to 1.2 mV of a threshold-level offset row is not covered by the bench.

Within a search, det - det_ref at the strobe moved by at most 0.04 mV while the two pins moved by
up to 2 mV, so the charge sharing of the stacked capacitors stays out of the figure. The
difference between the histories is small. Searched to 0.06 mV in scratch copies of the bench
at nominal, "det high" less "det low", near zero, at -1 dBm and at 6.4 dBm:

- tt: -0.13, -0.09, -0.05 mV
- ss_cold: -0.51 mV at all three
- ss_hot: -0.14, -0.19, -0.19 mV
- ff_hot: +0.17, +0.08, +0.08 mV

The "det high" rows' 3 sigma bands are wider than the "det low" rows' in every run, because
xcmp_b's own mismatch draws spread more (sigma 2.4 to 2.7 mV against 2.0 to 2.2 mV). With the
histories swapped at ss_hot, xcmp_b after "det low" still gave 2.4 to 2.5 mV and xcmp_a after
"det high" 2.1 mV. The bands of every row in the CI run are in the datasheet's table.

Run time of the comparator bench
--------------------------------

One nominal run at ss_cold (``signoff sim signoff/trice.toml cmp --corner ss_cold --samples
0``, run alone) took 42.8 s of CPU on commit 0066400's deck and 13.1 s on commit c80e9ea's, where
one extracted pa run at ss_hot took 15.0 s. The 21 runs at ss_cold with 20 samples took 330 s.
What was cut simulates nothing that a figure reads:

- The resets between search runs, about 0.5 s each. The searches alter the threshold, stack,
  strobe and tone sources between runs.
- The operating point's source stepping. The two latches start metastable, and the operating
  point took 1300 to 2800 iterations at tt, ss_hot and ff_hot. With 20 gmin steps it converges in
  about 190.
- The run that only found each level search's window centre. The first run now sits at the level
  that the burst run's difference predicts.
- Search steps finer than the figure needs. Each search starts at the previous search's offset,
  steps away by 0.45, 0.9, 1.8, 3.6 and 7.2 mV until the trip is bounded, then halves to a
  0.5 mV bracket. A trip outside the last step reads at that step, beyond the row's limit.
- Step sizes: the burst run's largest step went from 10 to 30 ps, which moves the settling and
  the headroom delay by 5 ps and the ripple by 3 %; the tone runs' from 20 to 60 ps, with offsets
  within 0.06 mV of 40 ps; the runs without RF from 50 to 200 ps.

Driver fall on the switch as built
----------------------------------

The drvout bench loaded trice_drvout with a bare nfet_01v8. From commit c80e9ea it loads it with
trice_sw as the models configuration simulates it, the extracted netlist with its fingers merged
(``build/extracted/trice_sw_merged.spice``), with the cascode gate on vdd, the 20 fF gate route,
the drain fed from vpa through trice_net into 50 ohm, and both supplies through the package
leads. An include was chosen over listing trice_sw as a cell of the analog configuration, which
would repeat its DRC, LVS and extraction and simulate Magic's 162 finger devices. The bench reads
cycles 13 to 15, where the edges repeat within 0.2 ps.

Fall at the switch gate, 90 to 10 %, in ps, on commit 0066400's driver (old bench into a bare
nfet_01v8 / new bench / mean of the pa run's gate falls from 10 ns after enable, ``signoff sim
signoff/trice.toml pa --corner C --samples 0`` at the corner's own vpa):

- tt: 44.3 / 52.0 / 52.7
- ss_cold: 56.2 / 70.1 / 71.3
- ss_hot: 57.8 / 68.8 / 69.6
- ff_hot: 41.5 / 49.1 / 49.9

The remaining 1 ps to the pa run is the vdd load of the detector, the comparators and the logic
buffers. ``drvout_fall`` then missed at ss_cold by 0.08 ps. In scratch copies of commit c80e9ea
(``signoff sim signoff/trice_drvout.toml trice_drvout`` and ``signoff sim signoff/trice.toml pa
--corner tt,ss_cold,ss_hot --at vpa=0.9 --samples 0``):

.. list-table::
   :header-rows: 1

   * - trice_drv
     - Fall at ss_cold
     - Gate high at ss_cold
     - Output power at 0.9 V, tt / ss_cold / ss_hot
   * - xp2 14 um (before)
     - 70.1 ps
     - 60.5 %
     - 3.875 / 2.786 / 0.652 dBm
   * - xp2 14.4 um (kept)
     - 67.5 ps
     - 59.1 %
     - 3.828 / 2.704 / 0.596 dBm
   * - xp2 15 um
     - 64.9 ps
     - 57.4 %
     - not run
   * - xp2 15 um, xn1 1.6 um
     - 79.9 ps
     - 63.9 %
     - not run

A wider last pfet steepens the fall but also moves it earlier, which shortens the gate's high
time and costs output power at the slow corners. Narrowing an earlier stage to win the time back
(xn1 at 1.6 um, or the NAND pull-up at 2.2 um) let pre stop short of the rail at ss_cold again, the
failure of the section above. The kept 14.4 um gives the row 2.5 ps of margin for 0.05 to 0.08 dB
of output power. The driver fault's patch was rebuilt for the new width. In the CI run of commit d6a0542
``drvout_fall`` reads 51.5, 67.5, 68.2 and 48.6 ps at tt, ss_cold, ss_hot and ff_hot, against
70 ps.

The model's detector against the pa deck
----------------------------------------

The model's detector figures are read as the pa row reads the transistors. Once the model has
settled, trice_det and both trice_cmp instances are simulated alone, driven at rf_out by the
model's own output waveform (its first five harmonics) from the pa deck's enable edge, with the
pa deck's stack, strobe and threshold pins. pa_post then gives det_diff_mv, the mean difference
over the last whole RF period before the strobe, and det_error_db, the worse of that period's two
extremes through the typical curve against the model's own output power. The follower holds the
peak, so the output's harmonics move the reading, and the flying capacitors land on det and
det_ref 10 ns before it. A pure tone read 3 to 6 mV low at ss_hot and tt. From the CI run of
commit d6a0542 (the model bench and the pa bench's nominal runs of the same run):

.. list-table::
   :header-rows: 1

   * - Corner
     - vpa
     - pout_error_db
     - det_diff_mv, model / pa
     - det_error_db, model / pa
   * - tt
     - 0.9 V
     - 0.090
     - 138.79 / 140.75
     - +0.115 / +0.104
   * - tt
     - 1.2 V
     - 0.232
     - 177.44 / 183.60
     - +0.123 / +0.104
   * - ss_cold
     - 0.9 V
     - 0.132
     - 131.14 / 133.41
     - +0.889 / +0.865
   * - ss_cold
     - 1.2 V
     - 0.194
     - 147.99 / 151.24
     - +0.893 / +0.830
   * - ss_hot
     - 0.9 V
     - 0.015
     - 81.92 / 81.70
     - +0.112 / -0.101
   * - ss_hot
     - 1.2 V
     - 0.109
     - 93.69 / 94.47
     - -0.108 / -0.169
   * - ff_hot
     - 0.9 V
     - 0.006
     - 128.94 / 129.21
     - -1.002 / -0.995
   * - ff_hot
     - 1.2 V
     - 0.133
     - 179.12 / 182.88
     - -0.938 / -0.937

The model reads up to 6.2 mV below the pa deck, most where its output power is low (tt at 1.2 V,
0.23 dB). Where the pa deck's transfer error exceeds 0.3 dB (ss_cold and ff_hot) the model's has
the same sign and lies within 0.07 dB of it. At ss_hot and 0.9 V, where the pa deck's error is
-0.10 dB, the model's is +0.11 dB. The working tree of commit 2d2c81c with the model bench of
commit d345394 (``signoff sim signoff/trice.toml model --corner tt,ss_cold,ss_hot,ff_hot
--samples 0``, before the driver's last pfet went to 14.4 um) gave the pa deck's sign at every
point, at ss_hot and 0.9 V -0.097 against -0.105 dB.

Detuned part near the low threshold at ff_hot
---------------------------------------------

The detuned-part bench prints its output power from commit 2d2c81c. With the 2.9 pF defect it
gave -2.00 dBm at tt, -4.90 dBm at ss_cold, -7.04 dBm at ss_hot and -0.45 dBm at ff_hot in the CI
run of commit d6a0542 (-1.98, -4.87, -7.01 and -0.44 dBm in ``signoff sim signoff/trice.toml
system_detuned --corner tt,ss_cold,ss_hot,ff_hot`` on commit a80de16), and read 00 at every
corner. At ff_hot the part lies above thr_lo's -1 dBm and reads below it only because the
detector reads 1 dB low there (58.2 mV against thr_lo_v of 63.5 mV in the CI run of commit
d6a0542). That is 5 mV of margin against a comparator whose 3 sigma offset reaches 9 mV, so a detuned part
at fast process could read good. The thresholds and the defect are to be set again with the
output power's scale of the RF path, so the case stays open here until then.

Detuned part off the sign-off corners
-------------------------------------

The detuned-part bench was run once outside CI on commit 0e6e0ad at points of the specified
ranges that no sign-off corner holds (``signoff sim signoff/trice.toml system_detuned --corner tt
--at temp=-40``, the same with ``--at vdd=1.98`` and with both, and ``signoff sim
crossings/trice_crossings.toml system_detuned --corner ss_cold_high_vdd`` and ``--corner
ff_cold``). The detuned part gave -0.65 dBm at tt and -40 C, -0.73 dBm at tt and vdd 1.98 V,
0.58 dBm at tt with both, -0.77 dBm at ss and 1.71 dBm at ff with both, and read 10 at every one of
these points, where 00 is expected. The detector read each part right, so the fault is in the
screen, not in the test mode. The cause is that a cold part or one on a high rail with the
defect gives as much power as the weakest good part (0.60 dBm at ss_hot), so no fixed thr_lo
separates them. There is no fix on the present output scale. The datasheet states that the
detuned screen holds at the sign-off corners only, and the thresholds and the defect are to be
set again with the DC-budget step.

Settling of the weakest part
----------------------------

``det_settle_budget`` is measured on the cmp bench with a 1.6 V peak tone, which charges the
hold capacitor fast. Read from the record of the pa run at ss_hot and vpa 0.9 V in the CI run of
commit 0e6e0ad (the period means of ``benches/pa_post.py``, once outside CI), the weakest part's
own det - det_ref reaches 95 % of its 81.7 mV held value 27.8 ns after enable, against 14.3 ns
for the tone and 14.7 ns for the typical part at 0.9 V. That is 2.2 ns inside the row's 30 ns.
The cmp bench cannot give this figure itself, because at the weakest part's 0.34 V peak its
headroom measure finds nothing and signoff voids the run (``signoff sim signoff/trice.toml cmp
--corner ss_hot --at amp=0.339 --samples 0``). The specification's settling row,
``detector_settle`` (within 2 dB by 50 ns), is read on the part's own burst and gives 12.2 ns.

Detector rows with the comparators in use
-----------------------------------------

Until commit 2d2c81c the pa deck held stack and strobe low, so the comparators' 2 pF flying
capacitors never landed on det and det_ref before the detector was read, as they do in a test.
The deck now drives both through sky130_fd_sc_hd__buf_2, as the system deck does, 40 and 50 ns
after enable, and the detector is read over the last RF period before the strobe. The typical
curve was renewed from the same deck (``make curve`` on commit 2d2c81c, renewed unchanged in
its thresholds on commits 45bc597 and abdff2b): at -1 dBm it moved from 62.3 to 63.5 mV and at
6.4 dBm from 214.8 to 213.7 mV, and thr_lo_v and thr_hi_v followed, to 0.0635 and 0.2137 V.

Worst figures of the two detector rows, from the CI run of commit a982354 (the last landing, the
comparators idle) and of commit d6a0542 (the comparators in use; between the two the driver's
last pfet also went to 14.4 um and the pa deck's steps to 5 and 8 ps):

.. list-table::
   :header-rows: 1

   * - Row
     - Commit a982354
     - Commit d6a0542
   * - ``detector_error``, mean and 3 sigma
     - -1.153 dB at ff_hot and 0.9 V (band -1.153 to +1.081 dB)
     - -1.241 dB at ff_hot and 0.9 V (band -1.241 to +1.070 dB)
   * - ``detector_settle``
     - 11.43 ns at ss_hot and 0.9 V, sample 19
     - 12.24 ns at ss_hot and 0.9 V, sample 7
   * - ``det_settle_budget`` (cmp bench)
     - 14.32 ns at ss_hot
     - 14.32 ns at ss_hot

Out-of-reach records in the lock
--------------------------------

The lock marks ``efficiency`` out_of_reach with the three attempt records
``doc/attempts/efficiency_attempt_2.rst``, ``_5.rst`` and ``_6.rst``, one attempt each, with its
change, its run and its figures. In the CI run of commit 7d42acd signoff printed the row as unmet
and recorded as out of reach (11.84 % at worst, at ss_hot and 1.2 V), and it stays in
``signoff/pending``, so the verdict is SIGNOFF OPEN.

Time in CI
----------

CI's time is the user and system time of ``time bash .ci/run`` on a clean clone in an empty
folder with an empty HOME on an 8-core machine, with one ngspice thread a run. A bench's minutes
are the sum of its runs' times as ``make minutes`` (``tools/bench_minutes.py``) prints them, from
the first to the last file of each run folder; with one run a core that is its CPU time. Each
column names its machine by the time of one extracted pa run at ss_hot alone (``signoff sim
signoff/trice.toml pa --corner ss_hot --at vpa=0.9 --samples 0``, in its run folder). The two
runs are of the same circuit and gave the same ``spec/values.csv`` as the CI run of commit
d6a0542 that the other figures of these notes cite.

.. list-table::
   :header-rows: 1

   * - Bench or step
     - Runs
     - Commit eaf31a1, pa run 14.0 s
     - Commit 7d42acd, pa run 34 s
   * - pa
     - 169
     - 35.6
     - 66.6
   * - cmp
     - 84
     - 18.3
     - 36.7
   * - system
     - 4
     - 4.0
     - 6.9
   * - system_detuned
     - 4
     - 2.1
     - 4.2
   * - model
     - 8
     - 5.5
     - 10.7
   * - park_high
     - 4
     - 0.6
     - 1.3
   * - flow (seq_flow), sequencer bench and reset test
     - 3
     - 1.4
     - 2.7
   * - typical curve (``make curve-build``, 10 pa runs); layout and extraction take seconds and
       are not timed apart
     -
     - 3.4
     - 5.9
   * - analog configurations (DRC, LVS, extraction and benches of the three drawn cells)
     - 16
     - 0.9
     - 0.6
   * - pytest
     -
     - 1.7
     - 2.7
   * - All of CI, user and system time of ``.ci/run``
     -
     - 76.4 (4487 s user, 97 s system, 12.4 minutes of wall time)
     - 143.7 (8495 s user, 128 s system, 22.7 minutes of wall time)

On the machine of the 34 s pa run CI takes 143.7 core-minutes (136.5 in the CI run of commit
0e6e0ad, with the same benches), over the project's 120, and the pending list prints that figure.
The circuit and the benches are those of the 76.4 core-minute run. The pa and cmp benches hold
three quarters of the time, so a cut has to come from their runs. On a machine where the pa run
takes three times as long as on the first (42 s), CI would take about 175 core-minutes, or about
90 minutes on 2 cores if both stay busy.

Until commit eaf31a1 ``.ci/run`` ran ``make all`` and then ``make check``, which built the
layout, the extraction and the typical curve a second time because those targets are not files
(the CI run of commit d6a0542: 75.2 core-minutes with the repeat, 3.0 of them for each build).
``make check`` now builds them once, with the extraction before pytest, whose sizing tests read
it. The runs' minutes move by a few percent between CI runs of the same circuit (pa 33.1 and 35.6
minutes in the runs of commits d6a0542 and eaf31a1), so the removed repeat does not show in the
total.
