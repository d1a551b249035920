.. Written by tools/datasheet_table.py (make datasheet-table) from a signoff run.

.. list-table:: Worst figure at each corner over samples and conditions, from ``signoff run signoff/segue.toml`` (SIGNOFF PASS)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Source
   * - function_long
     - at most 1
     - 0.08463
     - n/a
     - n/a
     - n/a
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic
   * - power_down
     - at most 100 nA
     - 41.16
     - 32.2
     - 32.2
     - 63.69
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic
   * - function
     - at most 1
     - 0.1097
     - 0.07411
     - 0.1589
     - 0.2554
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic, sd_seq event-driven
   * - iq
     - at most 250 uA
     - 147.8
     - n/a
     - n/a
     - n/a
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic
   * - gain_error, referred to the VCM pin
     - -0.5 to 0.5 %
     - 0.2371
     - 0.2533
     - -0.2305
     - -0.3147
     - sd_core extracted, sd_ls schematic
   * - offset
     - -4 to 4 mV
     - -2.638
     - -2.531
     - -2.822
     - -2.647
     - sd_core extracted, sd_ls schematic
   * - swing, referred to the VCM pin
     - -1 to 1 %
     - -0.08088
     - -0.06811
     - -0.08632
     - -0.1772
     - sd_core extracted, sd_ls schematic
   * - wake
     - at most 2 us
     - 1.235
     - 1.298
     - 1.362
     - 1.209
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic, sd_seq event-driven
   * - step
     - at most 500 ns
     - 158.3
     - 162.2
     - 226.2
     - 168.7
     - sd_core extracted, sd_ls schematic
   * - phase_margin
     - at least 55 deg
     - 67.81
     - 68.32
     - 71.48
     - 66.55
     - sd_core extracted, sd_ls schematic
   * - noise
     - at most 0.6 mV
     - 0.4308
     - 0.3646
     - 0.4476
     - 0.4955
     - sd_core extracted, sd_ls schematic
   * - wake_1us (stretch)
     - at most 1 us
     - 1.235
     - 1.298
     - 1.362
     - 1.209
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic, sd_seq event-driven
   * - drift (stretch)
     - -0.5 to 0.5 mV
     - -2.623
     - -1.957
     - -1.957
     - -4.684
     - sd_core extracted, sd_ls schematic
   * - stability_reset
     - at least 45 deg
     - 58.55
     - 58.03
     - 61.71
     - 57.57
     - sd_core extracted, sd_ls schematic
   * - startup
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - schematic (sd_por)
   * - model_agreement
     - -15 to 15 %
     - 3.67
     - -6.035
     - -9.989
     - 2.609
     - model
   * - sequencer_bench
     - at most 0
     - 0
     - n/a
     - n/a
     - n/a
     - logic bench
   * - sequencer_reset
     - at most 0
     - 0
     - n/a
     - n/a
     - n/a
     - logic bench
   * - flow_violations
     - at most 0
     - 0
     - n/a
     - n/a
     - n/a
     - logic bench
   * - flow_setup_slack
     - at least 0 ns
     - 9.399
     - n/a
     - n/a
     - n/a
     - logic bench
   * - flow_hold_slack
     - at least 0 ns
     - 0.101
     - n/a
     - n/a
     - n/a
     - logic bench
   * - wake_final
     - at most 1
     - 0.07141
     - 0.06166
     - 0.1179
     - 0.1398
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic, sd_seq event-driven
   * - wake_ready_edges
     - 0 to 0
     - 0
     - 0
     - 0
     - 0
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic, sd_seq event-driven
   * - ready_after_enable
     - at most 2 us
     - 1.676
     - 1.727
     - 1.727
     - 1.676
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic, sd_seq event-driven
   * - wake_pair_settle
     - -5 to 5 ns
     - -0.09291
     - n/a
     - n/a
     - n/a
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic, sd_seq as kit cells and event-driven
   * - wake_pair_ready
     - -5 to 5 ns
     - -0.08712
     - n/a
     - n/a
     - n/a
     - sd_core extracted, sd_ls, sd_por, sd_pwr and kit cells schematic, sd_seq as kit cells and event-driven
   * - detector_at_minimum
     - at least 1
     - n/a
     - n/a
     - n/a
     - 1
     - schematic (sd_por)
   * - model_step
     - at most 500 ns
     - 164.1
     - 152.4
     - 203.6
     - 173.1
     - model
   * - sequencer_reset_routed
     - at most 0
     - 0
     - n/a
     - n/a
     - n/a
     - logic bench
