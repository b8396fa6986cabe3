Design review
=============

The plan was reviewed twice before circuit work, by reading the specification and the plan against each
other. The first round gave eight findings (DR-1 to DR-8), which the plan already carries. The second
round gave three cases. Each case below held for the plan as it stood; the table gives its fix and the
test or run that covers it. doc/review.md gives each finding's result on the present circuits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-1
     - The first filter (R1 5.5 k, C1 26 pF, C2 2 pF, R3 2 k, C3 1 pF) gives 6.3 MHz and 48.7 deg at its
       own design centre.
     - high
     - Crossover 2.5 MHz, zero at fc/4.5: R1 3.6 k, C1 80 pF, C2 4 pF, R3 2.5 k, C3 0.6 pF in all.
     - tests/test_model.py known answers; blocks bw and pm rows at every corner
   * - DR-2
     - A binary band search can leave the lock point past the 0.85 V compliance at ss.
     - high
     - One more window on the neighbouring band; band step at most 85 MHz and span at least 215 MHz.
     - blocks band_step, band_span and kvco_local rows; the logic bench once the controller exists
   * - DR-3
     - While forced, the pump sinks Icp through the forcing switch and an NMOS switch can't pass vhi.
     - high
     - force gates up and dn at the pump; its buffer drives the filter through transmission gates.
     - blocks force_settle row at every corner
   * - DR-4
     - The Gray count extended by the Johnson state races by four counts; 8 bits wrap.
     - high
     - Two 12-bit Gray counters on opposite edges; modulo differences.
     - the controller's bench (not built yet)
   * - DR-5
     - The lock detector samples before the PFD outputs rise and misses one sign.
     - high
     - Each flip-flop samples one PFD output on the other's delayed edge; a reference watchdog.
     - blocks lockdet_wrong row at every corner
   * - DR-6
     - One 2/3 file with a CMOS mod input can't take stage 2's CML mod output: the chain divides by 30.
     - high
     - The stage 1/2 mod line stays CML; cmos2cml carries stage 3's mod output into stage 2.
     - blocks div_count and div_mod_margin rows at every corner
   * - DR-7
     - The trim holds the chord gain, but the loop locks on the local slope, 0.71 to 1.29 of it.
     - medium
     - Three varactor slices on staggered ground-referred biases.
     - blocks kvco_chord row; the model judges bandwidth at the local slope
   * - DR-8
     - The whole transistor loop at 6.2 GHz needs an estimated 30 to 60 minutes a corner.
     - medium
     - make loop-full measures it at typical; CI runs the two shorter runs.
     - loop bench at every corner; doc/loop-full.md
   * - R2-1
     - Once the core is drawn, pushing, gain and the loop would still be judged on a bare schematic core.
     - medium
     - Once drawn, the extracted core serves the tuning, overlap, pushing, gain and loop benches; the
       schematic keeps its wire loads until then.
     - not built yet: the drawn core is on the pending list with this rule
   * - R2-2
     - No run starts the bias and the oscillator from off; a self-biased reference can rest at zero current.
     - high
     - A start-up bench ramps vdd and en from zero, with no initial state, into bias and the core.
     - startup bench: vco_start at every corner, vco_start_cold at ss and -40 C, bias_settle (levels
       within 5 mV in 0.5 us); blocks bias_start
   * - R2-3
     - Nothing checks that clk_out is a CMOS clock at 6.2 GHz into 100 fF.
     - high
     - clk_out is stated as at least 90 % of vdd high, at most 10 % low, 45 to 55 % duty, at every corner.
     - blocks clk_out_high, clk_out_low and clk_out_duty rows at every corner
