Design failures
===============

Each failure met while the circuit was built, with its cause and the fix.
The block notes (``doc/notes_stage.md``, ``doc/notes_driver.md``) hold the
runs behind each one.

Output stage
------------

- **Stage too small.** 72 emitters a device gave 8.8 dBm at tt, and 96 gave
  7.5 dBm at slow_hot, below the 8 dBm limit. The switch is now 144 emitters
  (4 units of 6 instances of Nx=6). The cascode was cut back to 96 emitters,
  which adds less capacitance and stored charge at TOP.
- **Self-resonant MIMs.** A 20 um C_top and a 30 um C_base resonate near or
  below 60 GHz and loaded the top node with about 20 ohm. C_top is now the
  smallest rfcmim and C_base four 12 um parts in parallel.
- **Classic Class-E feed.** A 35 to 80 pH feed left the top node capacitive,
  and the switch turned on near the crest. A 16 pH finite feed resonates the
  top node.
- **Cascode base resistance.** 20 ohm a unit cost 1.5 dB, because the
  saturated cascode returns its stored charge through its base. 2.5 ohm a
  unit is used, and the kick bench shows the base loop damped.
- **Turn-off overlap (open).** The stack's on-voltage is 0.25 to 0.34 V of
  0.76 V and the intrinsic switch base lags SWB, so current and voltage
  overlap for about a third of a period. Collector efficiency is near 22%
  against a 45% budget. No knob of the stage moved it by more than 2 points.
- **Start-up.** ngspice stopped with "timestep too small" at the first step
  of a stage bench started from an operating point. The block benches start
  from ``uic``, and unit_dc ramps CASREF in a transient.

Driver chain
------------

- **Stand-in load.** The driver was first designed into a 72-emitter
  stand-in. Into the real 144-emitter core the whole macro gave 5.1 dBm at
  +6 dBm (psat deck, tt, schematic, first integration). The interstage and
  input match were re-derived from impedances measured in the chain.
- **Emitter buses.** The 3 pH core return made the switch bases about
  2.0 to 2.6 - j1.25 ohm instead of 0.99 - j2.32 ohm, and the 4 pH driver
  return lowered the driver's gain. Both networks were retuned with the buses
  in place.
- **Input match loss.** A series L-section of Q-15 coils put 0.1 mW of 1 mW
  into the driver base. The base capacitance is now resonated by a shunt coil
  to a bypassed feed node.
- **Base feed loss.** A 300 ohm feed straight on the base node wasted about
  12% of the input power. It sits behind the base coil on the bypassed node.
- **3f0 tank without effect (open).** With the tank in series, replacing it
  by a plain coil of equal f0 reactance changes gain, PAE and h3 by under
  0.01 dB in the chain bench. A kit MIM is near its own resonance at 180 GHz.

Bias
----

- **Weak followers.** sg13_hv source followers of 24 um dropped 150 to 440 mV
  when the bases drew 0.4 to 0.8 mA. Wider followers (96 and 200 um) at the
  replica's density still dropped about 90 mV, and the stage then idled far
  too hot (see the last section). The driver and switch levels now come from
  npn emitter followers. The cascode level keeps a 200 um source follower,
  because its stack is too tall for an npn follower and its cascode under
  VBIAS = 3.0 V. I x R offsets in the stacks set the loaded levels the chain
  needs (0.82, 0.78 and 1.47 V at Psat at tt).
- **Follower saturation.** The first npn followers took their collector from
  an nmos cascode of 40 um whose Vgs at 1 mA left them saturated at slow_hot
  (Vbc +0.36 V). The cascodes are 120 um wide and the headers 60 um.

Measurement
-----------

- **Level split.** ``linearize`` leaves about 1e-10 dB of jitter on the flat
  staircase, and rfmeas split one level into many. Levels are now compared
  within 1e-6 dB, with a test.
- **Sample grid.** A wakeup step of 0.260417 ps is 63.99992 samples a period,
  which rfmeas rightly refused. The step is given to ten digits.

Whole circuit at the corners
----------------------------

- **Slow corners (open).** The first whole run at every corner (``signoff
  run``, schematic) gave Psat of 7.36 dBm at slow_cold and 5.00 dBm at
  slow_hot against 9.26 dBm at tt. At slow_cold the bias stacks (two Vbe, the
  replica nmos and the pmos mirror) run out of headroom under VBIAS = 3.0 V,
  so VB_SW stays at 0.81 V where it should rise with Vbe to about 0.88 V.
  At slow_hot the levels track Vbe, but the small-signal gain of the chain
  falls to about -8 dB, so the deep class-AB stages barely turn on. The bias
  needs more headroom at the cold end and a slope that holds the stage
  current at the hot end.
- **Driver peak during wake-up (open).** At fast_cold with +6 dBm present the
  driver's Vce reaches 1.50 V at 4.7 ns, while its bias is still rising. Its
  steady peak is 1.37 V.
- **Bias from weak followers.** With sg13_hv source followers the stage idled
  at 125 mA, because a follower's level rose 80 to 100 mV when the rectified
  base current fell away (psat at tt, 129 mW at -12 dBm). The driver and
  switch levels now come from npn emitter followers under nmos cascodes, and
  the DC power at -12 dBm fell from 129 mW to 34 mW (psat at tt, ``signoff
  sim``).
