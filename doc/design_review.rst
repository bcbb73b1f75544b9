Design review findings
======================

The plan of the VDIBA oscillator was reviewed once before design work. Each
finding below gives the failing case, the fix that went into the plan and the
test or run that covers it. "Open" means no test or run exists yet, and every
open finding has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With R2 returned to vss, the OTA supplies R2's 12.7 uA of DC, 28 to 59% of its tail, which unbalances the pair, costs gm and stopped oscillation at ff_cold and fs_cold_high.
     - serious
     - R2 returns to zref, a replica of the buffer input's DC level, and the sizing refuses an OTA DC output current over 5% of its tail at any corner.
     - open
   * - DR2
     - With M6's gate at VDD the buffer current follows VDD/2 - VTH, so Ro ran from 1.5 to 4.5 kOhm across corners and no single R1 met both the startup and thd rows.
     - serious
     - M6's gate is driven from vg6, a replica one VGS above vmid carrying a current mirrored from cgm_bias.
     - open
   * - DR3
     - A 100 mV supply step changed Ro by 16 to 19% and the frequency by 4.8 to 6.7% at tt, and by 13% at ss_cold.
     - serious
     - The vg6 bias of DR2 holds the buffer current through a step, and the sizing predicts the step from operating points at VDD and VDD +-100 mV.
     - open
   * - DR4
     - At ss, -40 C and 1.62 V the buffer ran at 10 to 17 uA with M5 cutting off on one half cycle, and THD at OUT exceeded 50%.
     - serious
     - Buffer biased from cgm_bias, isolated p-wells for NMOS bodies off vss, and a headroom check of M5, M6 and the vg6 source at every corner with nfet_01v8_lvt as first fallback.
     - open
   * - DR5
     - An ideal VDIBA at 0.97 R1* rang and died, and a start-up measure without an amplitude floor read 0.03 us and passed.
     - serious
     - The settled amplitude must exceed a floor from the sizing file and must not decay, or the bench prints the whole simulated time and no frequency or THD.
     - open
   * - DR6
     - The running oscillator settles at gm*, not at the bias gm, so a design aimed at 9.6 MHz by equation (4) would run near 8.85 MHz.
     - serious
     - The equation core predicts the running frequency at gm* and the sizing aims at it.
     - covered for the equation core by test_ideal_transient.py::test_running_frequency (the ideal tanh transient at the paper's values runs at 11.695 MHz, within 1% of the predicted 11.761 MHz) and equation.test's equation-running-paper. The sizing's closing transient (2%) comes with the sizing and stands in its pending row.
   * - DR7
     - A step window that starts 3 us after the step reads a node with a few microseconds of time constant half settled.
     - moderate
     - The window after the step starts at five times the slowest reference time constant, and never before 3 us.
     - open
   * - DR8
     - R1 in 0.69 um segments has a sigma of 3.85%, which puts the frequency sigma near 3.2%.
     - moderate
     - Resistor segments are 2.85 um wide.
     - open
   * - DR9
     - The low-resistor, low-capacitor crossing at 125 C gives about 16.2 MHz, which the plan did not expect to miss.
     - moderate
     - Both passive crossings are run and listed if they miss.
     - open

Second review of the plan
-------------------------

A second reading of the plan and the specification raised three more cases. We
ran the shortest simulation that shows the first one. The other two are about
benches that are not built yet, so the rule went into their pending rows.

.. list-table::
   :header-rows: 1
   :widths: 10 40 25 25

   * - Case
     - Failing case
     - Result
     - State
   * - 1
     - With vmid at VDD/2 the OTA device gated by vmid, whose drain is z, loses its drain-source voltage at ff, 125 C, 1.98 V, because z sits one M5 VGS above vss while vmid rises with VDD.
     - Holds in part. studies/ota_headroom.sh gives 0.17 V (M5 40/0.5) and 0.31 V (M5 10/0.5) at ff, 125 C, 1.98 V against 0.37 to 0.47 V at tt. Both are under the 0.14 V plus the z swing of about 0.2 V that the device needs, though not near zero as the case said.
     - open, with the rule in the sizing's pending row
   * - 2
     - The start-up time ends at the first cycle reaching 90% of the settled amplitude, so an early ring after EN that dies before the real start passes the startup row.
     - Holds by reading the definition. The osc bench is not built.
     - not built yet, with the rule in the osc bench's pending row
   * - 3
     - df_step_pct has no defined sign and push_step has only a max, so a frequency fall of 5.2% prints -5.2 and passes.
     - Holds by reading the definition. The push bench is not built.
     - not built yet, with the magnitude rule in the push_step pending row
