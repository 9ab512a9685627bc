Sampling noise
==============

Phase 1 connects vin to the 1 pF MIM capacitor through 50 ohm of source and the on-resistance of
switch 1. When the phase opens, vsamp keeps the thermal noise of that path, whose variance is kT/C
whatever the resistance. The noise figure of the sampled value given here is an estimate, not a
simulated result, because ngspice has no periodic noise analysis and its devices make no noise in a
transient run.

Estimate and small-signal check
-------------------------------

kT/C of 1 pF is the estimate. It is checked against a ``.noise`` analysis of switch 1 held closed
(``make noise`` on commit 5aaa45c, which runs ``benches/noise.sp`` through ``benches/noise.py``). The run takes the
schematic netlist of the transmission gate with its gates at the rails from ideal sources, vin
through 50 ohm at mid-scale (1.65 V) and the MIM on vsamp, at tt with typical passives, 3.3 V and no
mismatch. The output noise at vsamp is integrated from 1 Hz to 1 PHz. The device models keep noise
on internal nodes up to about 10 THz, so a band that ends at 1 THz reads 2 to 4 % low in
power. Each run
was repeated with the NMOS gate held low, so that the PMOS conducts alone.

At 1 PHz the admittance of vsamp is that of the MIM alone (0.99904 pF), because the model places
every device capacitance behind a series resistance. Any network of resistors in equilibrium
therefore integrates to kT/C of the MIM, and the ratio below is taken against it.

.. list-table::
   :header-rows: 1

   * - Temperature
     - kT/C, 1 pF
     - .noise, both devices
     - Ratio to kT/C
     - .noise, PMOS alone
     - Ratio to kT/C
   * - -40 C
     - 56.74 uV
     - 50.76 uV
     - 0.894
     - 50.96 uV
     - 0.898
   * - 27 C
     - 64.37 uV
     - 57.78 uV
     - 0.897
     - 58.23 uV
     - 0.904
   * - 85 C
     - 70.32 uV
     - 64.05 uV
     - 0.910
     - 63.79 uV
     - 0.907

Both runs read about 10 % below kT/C in rms, or 20 % in power, at every temperature. The 50 ohm
source is an ideal resistor, so the shortfall lies in the channel noise that the kit's 5 V devices
give at zero drain-source voltage, which is less than the on-resistance would give in equilibrium.
The PMOS alone falls short by the same amount as the pair, so the NMOS is not the only cause at
mid-scale.

With vin at 0 V the NMOS is fully on and the kit gives its channel a negative thermal noise. The
integral at 27 C is then -1.07e-9 V2, so the run has no rms value. With vin at 3.3 V the NMOS is
off and the run reads 60.28 uV, 0.936 of kT/C.

Limits of the estimate
----------------------

The small-signal check cannot confirm kT/C. It shows that the kit's device noise stays below the
equilibrium value and turns negative for a fully-on NMOS, so a lower ``.noise`` figure must not be
read as a quieter switch. It leaves out what happens as the switch opens, namely charge injection,
clock feedthrough and the noise of the opening instant. It also sees 1 pF alone, while the drawn
vsamp carries the junctions of both switches and its wiring as well, which lowers the noise a
little. kT/C of 1 pF in the table is therefore the figure to use for the sampled value.
