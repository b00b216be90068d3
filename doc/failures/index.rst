Design failures
===============

Each note in this folder records one thing that did not work during design, with its cause and the fix or
the reason that it is still open. Every figure in these notes comes from an ngspice simulation of the
schematic made on 2026-12-23 while designing. Most were made with the committed benches through signoff
sim at the corner that the note names. The doubler and comparator figures also come from design benches of
the stage that are not committed (a held-current source into the doubler, the comparators as its loads, and
the residue taken by a diode-connected memory), and the whole-circuit figures from the convert and adc16
benches with the circuit as it stood then.
The supply-ripple attempts also split the supply in copies of the ripple testbench that are not
committed, with one group of blocks on a second, quiet source of the same voltage.

.. toctree::
   :maxdepth: 1

   bias_ibn_threshold_shift
   bias_operating_point_ss_cold
   bias_source_current_high
   comparator_copy_narrow
   comparator_slow_node
   control_comparison_redirect
   cosim_reset_at_time_zero
   doubler_cascode_line_recovery
   doubler_comparison_node_coupling
   doubler_digit_switch_kick
   doubler_fixed_cascode_bias
   doubler_output_resistance
   doubler_pmos_cascode_bias_ff_hot
   doubler_regulator_mismatch
   doubler_regulator_offset
   doubler_regulator_ringing
   doubler_shift_resistor_load
   doubler_unit_area_settling
   memory_bench_operating_point
   memory_cascode_gain_ss_cold
   memory_headroom_real_doubler_ss_cold
   memory_real_load_charge_split
   phases_hold_drive_inverted
   pmos_wide_single_finger
   reference_switch_charge_split
   supply_ripple_attempt_2
   supply_ripple_attempt_3
   supply_ripple_held_residue
   testmirror_cascode_mismatch
   testmode_plate_initial_condition
   testmode_plate_measure
