# Crossings

The three corners of the check pair slow transistors with slow passives, a low supply and heat, and fast
ones with fast passives, a high supply and cold. The crossings pull those apart. Each block's shortest
bench runs once at each of the four crossings below, outside CI, on the drawn core's extracted netlist.

| crossing | MOS and diodes | bipolar | resistors | capacitors | vdd (V) | temperature (C) |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | wcs | 1.14 | -40 |
| ff_hot_low | ff | bcs | bcs | bcs | 1.14 | 125 |
| ss_bcs_passives | ss | wcs | bcs | bcs | 1.14 | 125 |
| ff_wcs_passives | ff | bcs | wcs | wcs | 1.26 | -40 |

The passives crossings keep the MOS corner's own supply and temperature. The bias block's bipolar
reference counts as a transistor and follows the MOS corner.

## Benches

benches/crossings.py writes a header for each crossing from the kit's corner sections, as nglib does for
a corner, and a netlist of circuits/ with vco_core replaced by build/extracted/vco_core_merged.spice.
It then calls the block benches' own functions, cheapest first, each crossing's stages in order and the
four crossings side by side:

| stage | what runs | figures |
|---|---|---|
| bias | pump.bias_dc, startup.bias_start | levels, supply rejection at 1 kHz, start from a supply ramp and its settling |
| pump | pump.pump_dc, pump.force_settle | Icp at code 16, up/down mismatch at codes 0, 16 and 31 over 0.30-0.85 V, forced settling |
| drive | outbuf.weakest_band | the band with the smallest tank swing at vtune 0.30 V |
| divider | the div_tank deck at N = 31 on that band | count from the chain's power-up, first fb edge |
| out_buf | the outbuf_tank deck on that band | clk_out and clk_outb levels and duty into 100 fF |
| oscillator | vco.tuning_run on bands 0 and 7 | top of the range, bottom of the range, vco_buf swing near the top |
| pfd | pump.lock_ramp, both signs | reset pulse and pulse height at zero error, lock-detector decisions at 40 and 100 ps |
| start | startup.vco_start | oscillator start from the tail's release |

`make crossings` runs them all with NESKO_JOBS=2 and prints the table below from
build/crossings/results.json. One stage at one crossing is
`python3 -m benches.crossings --crossing ss_cold --stage pump`. The range check sees only the top of
band 0 and the bottom of band 7, so it does not check the overlap of adjacent bands.

## Results

Except for the pfd stage, every run used the circuits of 3d218d2. The run column gives the commit checked out when the stage
finished (the commits after 3d218d2, up to be4e08e, changed benches and notes only) and the date. Rows under "recorded" have no
limit. Three entries were not written by the bench's own loop (failures, crossing 2 and 8). The pump stage
at ss_cold and the start stage at ss_bcs_passives were run on their own with the same functions
(charge_pump, start) in folders of their own. The pfd stage was rerun at the four crossings on 6407774
(run D2: `python3 -m benches.crossings --stage pfd`, NESKO_JOBS=8, 2026-12-23) with the present PFD and lock
detector and the kit's cells as drawn; its rows carry that commit. The bench's time was about 2 h of wall time on two ngspice
slots, shared for its first hour with `make drift`.

| block | bench | crossing | figure | limit | result | run |
|---|---|---|---|---|---|---|
| bias | bias | ss_cold | bias_start_ok = 1 | >= 1 (row bias_start) | met | 3d218d2, 2026-12-21 |
| bias | bias | ss_cold | bias_settle_ns = 3170 | <= 500 (row bias_settle) | not met | 3d218d2, 2026-12-21 |
| bias | bias | ss_cold | bias_psrr_db = 51.74 | >= 40 (row bias_rejection) | met | 3d218d2, 2026-12-21 |
| bias | bias | ss_cold | vlo_v = 0.4481 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| bias | bias | ss_cold | vmid_v = 0.5725 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| bias | bias | ss_cold | vhi_v = 0.697 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| cp | pump | ss_cold | failed: pump_dc: DC solution failed, every bias node NaN after "The temperature limiting function received NaN" (356 s of ngspice) | | not met | a6485a1, 2026-12-21 |
| vco_core | drive | ss_cold | tank_amplitude_min_v = 0.5211 | >= 0.05 (oscillates on every band at 0.30 V) | met | a6485a1, 2026-12-21 |
| div_chain | divider | ss_cold | div_count_wrong = 0 | <= 0 (row div_counts (tank run only)) | met | a6485a1, 2026-12-21 |
| div_chain | divider | ss_cold | div_first_edge_ns = 6.377 | <= 12 (row div_first_edge) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ss_cold | clk_out_high_min_pct = -2.228 | >= 90 (row clk_out_high) | not met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ss_cold | clk_out_low_max_pct = 6.891 | <= 10 (row clk_out_low) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ss_cold | clk_out_duty_min_pct = 0 | >= 45 (row clk_out_duty_low) | not met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ss_cold | clk_out_duty_max_pct = 0 | <= 55 (row clk_out_duty_high) | met | a6485a1, 2026-12-21 |
| vco_core | oscillator | ss_cold | f_high_ghz = 6.487 | >= 6.25 (output range row (top)) | met | a6485a1, 2026-12-21 |
| vco_core | oscillator | ss_cold | f_low_ghz = 5.74 | <= 5.95 (output range row (bottom)) | met | a6485a1, 2026-12-21 |
| vco_buf | oscillator | ss_cold | vco_buf_amplitude_min_v = 0.215 | >= 0.25 (budget) | not met | a6485a1, 2026-12-21 |
| pfd | pfd | ss_cold | pfd_reset_min_ps = 235.1 | >= 150 (row pfd_reset_short) | met | 6407774, 2026-12-23 |
| pfd | pfd | ss_cold | pfd_reset_max_ps = 245.5 | <= 250 (row pfd_reset_long) | met | 6407774, 2026-12-23 |
| pfd | pfd | ss_cold | pfd_height_min_pct = 104.3 | >= 95 (row pfd_height) | met | 6407774, 2026-12-23 |
| lock_det | pfd | ss_cold | lockdet_wrong = 0 | <= 0 (row lockdet_wrong) | met | 6407774, 2026-12-23 |
| vco_core | start | ss_cold | vco_start_ok = 1 | >= 1 (row vco_start) | met | a6485a1, 2026-12-21 |
| vco_core | start | ss_cold | vco_start_ns = 104 | none (recorded) | recorded | a6485a1, 2026-12-21 |
| bias | bias | ff_hot_low | bias_start_ok = 1 | >= 1 (row bias_start) | met | 3d218d2, 2026-12-21 |
| bias | bias | ff_hot_low | bias_settle_ns = 2322 | <= 500 (row bias_settle) | not met | 3d218d2, 2026-12-21 |
| bias | bias | ff_hot_low | bias_psrr_db = 31.24 | >= 40 (row bias_rejection) | not met | 3d218d2, 2026-12-21 |
| bias | bias | ff_hot_low | vlo_v = 0.4443 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| bias | bias | ff_hot_low | vmid_v = 0.5677 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| bias | bias | ff_hot_low | vhi_v = 0.6911 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| cp | pump | ff_hot_low | icp_code16_ua = 270.1 | none (recorded) | recorded | 1cde525, 2026-12-21 |
| cp | pump | ff_hot_low | icp_mismatch_max_pct = 4.323 | <= 2 (row icp_mismatch) | not met | 1cde525, 2026-12-21 |
| cp | pump | ff_hot_low | force_settle_err_mv = 1.423 | <= 2 (row force_settle) | met | 1cde525, 2026-12-21 |
| vco_core | drive | ff_hot_low | tank_amplitude_min_v = 0.5839 | >= 0.05 (oscillates on every band at 0.30 V) | met | a6485a1, 2026-12-21 |
| div_chain | divider | ff_hot_low | div_count_wrong = 0 | <= 0 (row div_counts (tank run only)) | met | a6485a1, 2026-12-21 |
| div_chain | divider | ff_hot_low | div_first_edge_ns = 2.579 | <= 12 (row div_first_edge) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ff_hot_low | clk_out_high_min_pct = 97.95 | >= 90 (row clk_out_high) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ff_hot_low | clk_out_low_max_pct = 2.969 | <= 10 (row clk_out_low) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ff_hot_low | clk_out_duty_min_pct = 51.16 | >= 45 (row clk_out_duty_low) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ff_hot_low | clk_out_duty_max_pct = 51.16 | <= 55 (row clk_out_duty_high) | met | a6485a1, 2026-12-21 |
| vco_core | oscillator | ff_hot_low | f_high_ghz = 6.485 | >= 6.25 (output range row (top)) | met | 6f82d38, 2026-12-21 |
| vco_core | oscillator | ff_hot_low | f_low_ghz = 5.825 | <= 5.95 (output range row (bottom)) | met | 6f82d38, 2026-12-21 |
| vco_buf | oscillator | ff_hot_low | vco_buf_amplitude_min_v = 0.2149 | >= 0.25 (budget) | not met | 6f82d38, 2026-12-21 |
| pfd | pfd | ff_hot_low | pfd_reset_min_ps = 175.1 | >= 150 (row pfd_reset_short) | met | 6407774, 2026-12-23 |
| pfd | pfd | ff_hot_low | pfd_reset_max_ps = 175.3 | <= 250 (row pfd_reset_long) | met | 6407774, 2026-12-23 |
| pfd | pfd | ff_hot_low | pfd_height_min_pct = 101.7 | >= 95 (row pfd_height) | met | 6407774, 2026-12-23 |
| lock_det | pfd | ff_hot_low | lockdet_wrong = 0 | <= 0 (row lockdet_wrong) | met | 6407774, 2026-12-23 |
| vco_core | start | ff_hot_low | vco_start_ok = 1 | >= 1 (row vco_start) | met | be4e08e, 2026-12-21 |
| vco_core | start | ff_hot_low | vco_start_ns = 98.99 | none (recorded) | recorded | be4e08e, 2026-12-21 |
| bias | bias | ss_bcs_passives | bias_start_ok = 1 | >= 1 (row bias_start) | met | 3d218d2, 2026-12-21 |
| bias | bias | ss_bcs_passives | bias_settle_ns = 2454 | <= 500 (row bias_settle) | not met | 3d218d2, 2026-12-21 |
| bias | bias | ss_bcs_passives | bias_psrr_db = 31.82 | >= 40 (row bias_rejection) | not met | 3d218d2, 2026-12-21 |
| bias | bias | ss_bcs_passives | vlo_v = 0.4563 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| bias | bias | ss_bcs_passives | vmid_v = 0.5831 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| bias | bias | ss_bcs_passives | vhi_v = 0.7098 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| cp | pump | ss_bcs_passives | icp_code16_ua = 257.8 | none (recorded) | recorded | 1cde525, 2026-12-21 |
| cp | pump | ss_bcs_passives | icp_mismatch_max_pct = 1.206 | <= 2 (row icp_mismatch) | met | 1cde525, 2026-12-21 |
| cp | pump | ss_bcs_passives | force_settle_err_mv = 0.599 | <= 2 (row force_settle) | met | 1cde525, 2026-12-21 |
| vco_core | drive | ss_bcs_passives | tank_amplitude_min_v = 0.5961 | >= 0.05 (oscillates on every band at 0.30 V) | met | a6485a1, 2026-12-21 |
| div_chain | divider | ss_bcs_passives | div_count_wrong = 0 | <= 0 (row div_counts (tank run only)) | met | a6485a1, 2026-12-21 |
| div_chain | divider | ss_bcs_passives | div_first_edge_ns = 5.024 | <= 12 (row div_first_edge) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ss_bcs_passives | clk_out_high_min_pct = -1.395 | >= 90 (row clk_out_high) | not met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ss_bcs_passives | clk_out_low_max_pct = 41.65 | <= 10 (row clk_out_low) | not met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ss_bcs_passives | clk_out_duty_min_pct = 0 | >= 45 (row clk_out_duty_low) | not met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ss_bcs_passives | clk_out_duty_max_pct = 0 | <= 55 (row clk_out_duty_high) | met | a6485a1, 2026-12-21 |
| vco_core | oscillator | ss_bcs_passives | f_high_ghz = 6.616 | >= 6.25 (output range row (top)) | met | a6485a1, 2026-12-21 |
| vco_core | oscillator | ss_bcs_passives | f_low_ghz = 5.949 | <= 5.95 (output range row (bottom)) | met | a6485a1, 2026-12-21 |
| vco_buf | oscillator | ss_bcs_passives | vco_buf_amplitude_min_v = 0.2219 | >= 0.25 (budget) | not met | a6485a1, 2026-12-21 |
| pfd | pfd | ss_bcs_passives | pfd_reset_min_ps = 225.7 | >= 150 (row pfd_reset_short) | met | 6407774, 2026-12-23 |
| pfd | pfd | ss_bcs_passives | pfd_reset_max_ps = 227.6 | <= 250 (row pfd_reset_long) | met | 6407774, 2026-12-23 |
| pfd | pfd | ss_bcs_passives | pfd_height_min_pct = 101.7 | >= 95 (row pfd_height) | met | 6407774, 2026-12-23 |
| lock_det | pfd | ss_bcs_passives | lockdet_wrong = 0 | <= 0 (row lockdet_wrong) | met | 6407774, 2026-12-23 |
| vco_core | start | ss_bcs_passives | vco_start_ok = 1 | >= 1 (row vco_start) | met | be4e08e, 2026-12-21 |
| vco_core | start | ss_bcs_passives | vco_start_ns = 95.99 | none (recorded) | recorded | be4e08e, 2026-12-21 |
| bias | bias | ff_wcs_passives | bias_start_ok = 1 | >= 1 (row bias_start) | met | 3d218d2, 2026-12-21 |
| bias | bias | ff_wcs_passives | bias_settle_ns = 2984 | <= 500 (row bias_settle) | not met | 3d218d2, 2026-12-21 |
| bias | bias | ff_wcs_passives | bias_psrr_db = 41.28 | >= 40 (row bias_rejection) | met | 3d218d2, 2026-12-21 |
| bias | bias | ff_wcs_passives | vlo_v = 0.4436 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| bias | bias | ff_wcs_passives | vmid_v = 0.5668 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| bias | bias | ff_wcs_passives | vhi_v = 0.69 | none (recorded) | recorded | 3d218d2, 2026-12-21 |
| cp | pump | ff_wcs_passives | icp_code16_ua = 229 | none (recorded) | recorded | 1cde525, 2026-12-21 |
| cp | pump | ff_wcs_passives | icp_mismatch_max_pct = 4.301 | <= 2 (row icp_mismatch) | not met | 1cde525, 2026-12-21 |
| cp | pump | ff_wcs_passives | force_settle_err_mv = 0.4401 | <= 2 (row force_settle) | met | 1cde525, 2026-12-21 |
| vco_core | drive | ff_wcs_passives | tank_amplitude_min_v = 0.5862 | >= 0.05 (oscillates on every band at 0.30 V) | met | a6485a1, 2026-12-21 |
| div_chain | divider | ff_wcs_passives | div_count_wrong = 0 | <= 0 (row div_counts (tank run only)) | met | a6485a1, 2026-12-21 |
| div_chain | divider | ff_wcs_passives | div_first_edge_ns = 2.043 | <= 12 (row div_first_edge) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ff_wcs_passives | clk_out_high_min_pct = 103.4 | >= 90 (row clk_out_high) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ff_wcs_passives | clk_out_low_max_pct = -2.401 | <= 10 (row clk_out_low) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ff_wcs_passives | clk_out_duty_min_pct = 50.92 | >= 45 (row clk_out_duty_low) | met | a6485a1, 2026-12-21 |
| out_buf | out_buf | ff_wcs_passives | clk_out_duty_max_pct = 50.97 | <= 55 (row clk_out_duty_high) | met | a6485a1, 2026-12-21 |
| vco_core | oscillator | ff_wcs_passives | f_high_ghz = 6.361 | >= 6.25 (output range row (top)) | met | a6485a1, 2026-12-21 |
| vco_core | oscillator | ff_wcs_passives | f_low_ghz = 5.621 | <= 5.95 (output range row (bottom)) | met | a6485a1, 2026-12-21 |
| vco_buf | oscillator | ff_wcs_passives | vco_buf_amplitude_min_v = 0.2249 | >= 0.25 (budget) | not met | a6485a1, 2026-12-21 |
| pfd | pfd | ff_wcs_passives | pfd_reset_min_ps = 172.7 | >= 150 (row pfd_reset_short) | met | 6407774, 2026-12-23 |
| pfd | pfd | ff_wcs_passives | pfd_reset_max_ps = 173.6 | <= 250 (row pfd_reset_long) | met | 6407774, 2026-12-23 |
| pfd | pfd | ff_wcs_passives | pfd_height_min_pct = 103 | >= 95 (row pfd_height) | met | 6407774, 2026-12-23 |
| lock_det | pfd | ff_wcs_passives | lockdet_wrong = 0 | <= 0 (row lockdet_wrong) | met | 6407774, 2026-12-23 |
| vco_core | start | ff_wcs_passives | vco_start_ok = 1 | >= 1 (row vco_start) | met | a6485a1, 2026-12-21 |
| vco_core | start | ff_wcs_passives | vco_start_ns = 105 | none (recorded) | recorded | a6485a1, 2026-12-21 |

## Findings

- bias: the block starts from the supply ramp at every crossing. Its levels settle 2.3-3.2 us after vdd,
  as at the corners (bias_settle). Supply rejection is 31.2 dB at ff_hot_low and 31.8 dB at
  ss_bcs_passives against 40 (failures, crossing 6). vmid lies at 0.567-0.583 V. The block's vlo and
  vhi taps (0.44-0.46 and 0.69-0.71 V) are the trim's two levels.
- cp: forced settling is within 1.5 mV at the three crossings that ran. The up/down mismatch is 4.3 % at
  both fast crossings (crossing 5). At ss_cold the pump's DC deck has no operating point (crossing 1),
  so neither the mismatch nor the forced settling has a figure there.
- vco_core: the range is covered at every crossing, but only just at ss_bcs_passives, where the bottom
  of band 7 is 5.9487 GHz against 5.95. Fast capacitors shrink the bank and the tank, so the whole range
  moves up with slow transistors and nothing pulls it back. The oscillator starts from the tail's release in
  104 ns at ss_cold, 99 ns at ff_hot_low, 96 ns at ss_bcs_passives, 105 ns at ff_wcs_passives.
- vco_buf: the swing near the top of the range is 0.215-0.225 V a side at every crossing, below the
  0.25 V budget, as at ss (vco_buf_swing_ss).
- div_chain: N = 31 counts right on the tank's weakest band at every crossing, with the first fb edge
  2.0-6.4 ns after power-up.
- out_buf: clk_out does not toggle at ss_cold and ss_bcs_passives (crossing 4), as at ss. It swings
  fully with 51 % duty at both fast crossings.
- pfd and lock_det (run D2, the present circuits): the reset pulse is 172.7-245.5 ps, up and dn reach
  101.7 % of vdd or more at zero error, and the lock detector makes no wrong decision at any crossing.
  The widest pulse is ss_cold's first cycle, 4.5 ps under 250.
