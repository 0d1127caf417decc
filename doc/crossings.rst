================================
levelgate crossings results
================================

This file is written by crossings/table.py from the logs of the run
below. It is not edited by hand.

.. code-block:: text

   make crossings (signoff sim crossings/levelgate_crossings.toml, benches bias clockgen comparator ota_stb switch resonator and modulator at dc = 0)

The table gives every figure that each bench printed at each crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_high
     - ff_cold_high
     - ss_passives_bcs
     - ff_passives_wcs
   * - bias
     - ib_cmp_ua
     - 4.3757
     - 6.4743
     - 4.3768
     - 6.2445
     - 5.9441
     - 4.7077
   * - bias
     - ib_cmp_v
     - 0.47458
     - 0.52248
     - 0.69546
     - 0.75328
     - 0.421
     - 0.80874
   * - bias
     - ib_ota1_ua
     - 4.8213
     - 7.1298
     - 4.8133
     - 6.8657
     - 6.5452
     - 5.1769
   * - bias
     - ib_ota1_v
     - 0.60193
     - 0.66681
     - 0.79364
     - 0.86506
     - 0.53306
     - 0.9351
   * - bias
     - ib_ota2_ua
     - 4.8213
     - 7.1298
     - 4.8133
     - 6.8657
     - 6.5452
     - 5.1769
   * - bias
     - ib_smp_margin_v
     - 0.18799
     - 0.26657
     - 0.36085
     - 0.45999
     - 0.14237
     - 0.48814
   * - bias
     - ib_smp_ua
     - 0.42933
     - 0.64762
     - 0.4247
     - 0.62102
     - 0.57926
     - 0.46944
   * - bias
     - ib_smp_v
     - 0.43533
     - 0.52507
     - 0.54517
     - 0.64506
     - 0.33448
     - 0.73991
   * - bias
     - idd_off_ua
     - 0.016893
     - 0.17202
     - 8.5997e-05
     - 0.0012716
     - 6.4833e-05
     - 0.18737
   * - bias
     - idd_ua
     - 23.666
     - 34.649
     - 24.052
     - 34.187
     - 32.529
     - 25.289
   * - bias
     - startup_gate_mv
     - 3.5226
     - 3.7117
     - 7.0324
     - 6.4334
     - 2.8725
     - 7.7847
   * - bias
     - startup_us
     - 0.21906
     - 0.20286
     - 0.087012
     - 0.044122
     - 0.15765
     - 0.12486
   * - bias temp=-40 vdd=1.08
     - ib_cmp_ua
     - 4.2393
     - 6.0775
     - 4.2393
     - 6.0775
     - 5.9441
     - 4.3495
   * - bias temp=-40 vdd=1.08
     - ib_cmp_v
     - 0.45878
     - 0.51658
     - 0.45878
     - 0.51658
     - 0.421
     - 0.55398
   * - bias temp=-40 vdd=1.08
     - ib_ota1_ua
     - 4.6657
     - 6.6867
     - 4.6657
     - 6.6867
     - 6.5452
     - 4.7833
   * - bias temp=-40 vdd=1.08
     - ib_ota1_v
     - 0.55559
     - 0.62694
     - 0.55559
     - 0.62694
     - 0.53306
     - 0.64917
   * - bias temp=-40 vdd=1.08
     - ib_ota2_ua
     - 4.6657
     - 6.6867
     - 4.6657
     - 6.6867
     - 6.5452
     - 4.7833
   * - bias temp=-40 vdd=1.08
     - ib_smp_margin_v
     - 0.1775
     - 0.27249
     - 0.1775
     - 0.27249
     - 0.14237
     - 0.30203
   * - bias temp=-40 vdd=1.08
     - ib_smp_ua
     - 0.41193
     - 0.6052
     - 0.41193
     - 0.6052
     - 0.57926
     - 0.43275
   * - bias temp=-40 vdd=1.08
     - ib_smp_v
     - 0.34268
     - 0.43974
     - 0.34268
     - 0.43974
     - 0.33448
     - 0.44779
   * - bias temp=-40 vdd=1.08
     - idd_off_ua
     - 6.4836e-05
     - 0.00086804
     - 6.4836e-05
     - 0.00086804
     - 6.4833e-05
     - 0.00086803
   * - bias temp=-40 vdd=1.08
     - idd_ua
     - 23.232
     - 33.221
     - 23.232
     - 33.221
     - 32.529
     - 23.832
   * - bias temp=-40 vdd=1.08
     - startup_gate_mv
     - 3.7389
     - 3.9512
     - 3.7389
     - 3.9512
     - 2.8725
     - 5.1505
   * - bias temp=-40 vdd=1.08
     - startup_us
     - 0.1623
     - 0.11404
     - 0.16218
     - 0.11392
     - 0.15765
     - 0.10109
   * - bias temp=-40 vdd=1.32
     - ib_cmp_ua
     - 4.3768
     - 6.2445
     - 4.3768
     - 6.2445
     - 6.1391
     - 4.4722
   * - bias temp=-40 vdd=1.32
     - ib_cmp_v
     - 0.69546
     - 0.75328
     - 0.69546
     - 0.75328
     - 0.65708
     - 0.79109
   * - bias temp=-40 vdd=1.32
     - ib_ota1_ua
     - 4.8133
     - 6.8657
     - 4.8133
     - 6.8657
     - 6.7541
     - 4.9154
   * - bias temp=-40 vdd=1.32
     - ib_ota1_v
     - 0.79364
     - 0.86506
     - 0.79364
     - 0.86506
     - 0.77081
     - 0.88747
   * - bias temp=-40 vdd=1.32
     - ib_ota2_ua
     - 4.8133
     - 6.8657
     - 4.8133
     - 6.8657
     - 6.7541
     - 4.9154
   * - bias temp=-40 vdd=1.32
     - ib_smp_margin_v
     - 0.36085
     - 0.45999
     - 0.36085
     - 0.45999
     - 0.32558
     - 0.48983
   * - bias temp=-40 vdd=1.32
     - ib_smp_ua
     - 0.4247
     - 0.62102
     - 0.4247
     - 0.62102
     - 0.5974
     - 0.44449
   * - bias temp=-40 vdd=1.32
     - ib_smp_v
     - 0.54517
     - 0.64506
     - 0.54517
     - 0.64506
     - 0.53693
     - 0.65313
   * - bias temp=-40 vdd=1.32
     - idd_off_ua
     - 8.5997e-05
     - 0.0012716
     - 8.5997e-05
     - 0.0012716
     - 8.5997e-05
     - 0.0012713
   * - bias temp=-40 vdd=1.32
     - idd_ua
     - 24.052
     - 34.187
     - 24.052
     - 34.187
     - 33.618
     - 24.599
   * - bias temp=-40 vdd=1.32
     - startup_gate_mv
     - 7.0324
     - 6.4334
     - 7.0324
     - 6.4334
     - 5.3301
     - 8.4958
   * - bias temp=-40 vdd=1.32
     - startup_us
     - 0.087103
     - 0.044213
     - 0.087012
     - 0.044122
     - 0.10477
     - 0.089245
   * - bias temp=85 vdd=1.08
     - ib_cmp_ua
     - 4.3757
     - 6.4743
     - 4.3757
     - 6.4743
     - 6.221
     - 4.5944
   * - bias temp=85 vdd=1.08
     - ib_cmp_v
     - 0.47458
     - 0.52248
     - 0.47458
     - 0.52248
     - 0.42343
     - 0.57202
   * - bias temp=85 vdd=1.08
     - ib_ota1_ua
     - 4.8213
     - 7.1298
     - 4.8213
     - 7.1298
     - 6.861
     - 5.0565
   * - bias temp=85 vdd=1.08
     - ib_ota1_v
     - 0.60193
     - 0.66681
     - 0.60193
     - 0.66681
     - 0.57061
     - 0.69706
   * - bias temp=85 vdd=1.08
     - ib_ota2_ua
     - 4.8213
     - 7.1298
     - 4.8213
     - 7.1298
     - 6.861
     - 5.0565
   * - bias temp=85 vdd=1.08
     - ib_smp_margin_v
     - 0.18799
     - 0.26657
     - 0.18799
     - 0.26657
     - 0.14234
     - 0.30897
   * - bias temp=85 vdd=1.08
     - ib_smp_ua
     - 0.42933
     - 0.64762
     - 0.42933
     - 0.64762
     - 0.61275
     - 0.45898
   * - bias temp=85 vdd=1.08
     - ib_smp_v
     - 0.43533
     - 0.52507
     - 0.43533
     - 0.52507
     - 0.42278
     - 0.53722
   * - bias temp=85 vdd=1.08
     - idd_off_ua
     - 0.016893
     - 0.17202
     - 0.016893
     - 0.17202
     - 0.016896
     - 0.17175
   * - bias temp=85 vdd=1.08
     - idd_ua
     - 23.666
     - 34.649
     - 23.666
     - 34.649
     - 33.542
     - 24.655
   * - bias temp=85 vdd=1.08
     - startup_gate_mv
     - 3.5226
     - 3.7117
     - 3.5226
     - 3.7117
     - 2.6735
     - 4.8566
   * - bias temp=85 vdd=1.08
     - startup_us
     - 0.21906
     - 0.20286
     - 0.21895
     - 0.20275
     - 0.21542
     - 0.20544
   * - bias temp=85 vdd=1.32
     - ib_cmp_ua
     - 4.5071
     - 6.6378
     - 4.5071
     - 6.6378
     - 6.4159
     - 4.7077
   * - bias temp=85 vdd=1.32
     - ib_cmp_v
     - 0.71058
     - 0.75857
     - 0.71058
     - 0.75857
     - 0.65854
     - 0.80874
   * - bias temp=85 vdd=1.32
     - ib_ota1_ua
     - 4.9608
     - 7.3031
     - 4.9608
     - 7.3031
     - 7.0659
     - 5.1769
   * - bias temp=85 vdd=1.32
     - ib_ota1_v
     - 0.83955
     - 0.90454
     - 0.83955
     - 0.90454
     - 0.8078
     - 0.9351
   * - bias temp=85 vdd=1.32
     - ib_ota2_ua
     - 4.9608
     - 7.3031
     - 4.9608
     - 7.3031
     - 7.0659
     - 5.1769
   * - bias temp=85 vdd=1.32
     - ib_smp_margin_v
     - 0.36254
     - 0.44746
     - 0.36254
     - 0.44746
     - 0.31768
     - 0.48814
   * - bias temp=85 vdd=1.32
     - ib_smp_ua
     - 0.44124
     - 0.66266
     - 0.44124
     - 0.66266
     - 0.63044
     - 0.46944
   * - bias temp=85 vdd=1.32
     - ib_smp_v
     - 0.635
     - 0.72768
     - 0.635
     - 0.72768
     - 0.62234
     - 0.73991
   * - bias temp=85 vdd=1.32
     - idd_off_ua
     - 0.019726
     - 0.1877
     - 0.019726
     - 0.1877
     - 0.019731
     - 0.18737
   * - bias temp=85 vdd=1.32
     - idd_ua
     - 24.366
     - 35.505
     - 24.366
     - 35.505
     - 34.524
     - 25.289
   * - bias temp=85 vdd=1.32
     - startup_gate_mv
     - 6.2864
     - 5.8991
     - 6.2864
     - 5.8991
     - 4.7306
     - 7.7847
   * - bias temp=85 vdd=1.32
     - startup_us
     - 0.13179
     - 0.14494
     - 0.1317
     - 0.14485
     - 0.15184
     - 0.12486
   * - clockgen
     - edge_max_ns
     - 0.84897
     - 0.64066
     - 0.62334
     - 0.62167
     - 0.73858
     - 0.74632
   * - clockgen
     - en_off_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen
     - high_min_ns
     - 190.31
     - 193.41
     - 191.38
     - 193.75
     - 191.66
     - 191.87
   * - clockgen
     - idd_ua
     - 2.5771
     - 3.0078
     - 3.2049
     - 3.6097
     - 2.2742
     - 4.8212
   * - clockgen
     - nonoverlap_ns
     - 6.2881
     - 4.0054
     - 5.4756
     - 3.6093
     - 5.0479
     - 5.1681
   * - clockgen
     - p1d_delay_ns
     - 3.0977
     - 2.3975
     - 3.0074
     - 2.454
     - 3.0419
     - 2.8182
   * - clockgen
     - p2d_delay_ns
     - 3.1635
     - 2.5126
     - 3.0541
     - 2.5122
     - 3.0321
     - 2.8882
   * - clockgen
     - reset_held_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen
     - rstc_delay_cycles
     - 0.99963
     - 0.99961
     - 0.99979
     - 0.99933
     - 0.9996
     - 0.99962
   * - clockgen
     - rstc_edge_delay_ns
     - 0.774
     - 0.445
     - 0.492
     - 0.123
     - 0.875
     - 0.272
   * - clockgen
     - rstc_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen
     - rsti_edge_delay_ns
     - 0.921
     - 0.602
     - 0.576
     - 0.392
     - 1.036
     - 0.425
   * - clockgen
     - rsti_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=0.3
     - edge_max_ns
     - 0.93832
     - 0.61526
     - 0.71933
     - 0.59375
     - 0.73857
     - 0.63172
   * - clockgen rst_delay=0.3
     - en_off_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=0.3
     - high_min_ns
     - 190.29
     - 193.36
     - 191.25
     - 193.8
     - 191.66
     - 191.87
   * - clockgen rst_delay=0.3
     - idd_ua
     - 2.5699
     - 3.0124
     - 3.1621
     - 3.6181
     - 2.2793
     - 4.8131
   * - clockgen rst_delay=0.3
     - nonoverlap_ns
     - 6.2275
     - 4.071
     - 5.4349
     - 3.6627
     - 5.048
     - 5.2012
   * - clockgen rst_delay=0.3
     - p1d_delay_ns
     - 3.0958
     - 2.4474
     - 3.0658
     - 2.4427
     - 3.0419
     - 2.7954
   * - clockgen rst_delay=0.3
     - p2d_delay_ns
     - 3.1917
     - 2.4982
     - 3.1389
     - 2.5148
     - 3.0321
     - 2.8975
   * - clockgen rst_delay=0.3
     - reset_held_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=0.3
     - rstc_delay_cycles
     - 1.0002
     - 0.99958
     - 0.99978
     - 0.99936
     - 0.99949
     - 0.99964
   * - clockgen rst_delay=0.3
     - rstc_edge_delay_ns
     - 0.774
     - 0.442
     - 0.468
     - 0.167
     - 0.826
     - 0.296
   * - clockgen rst_delay=0.3
     - rstc_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=0.3
     - rsti_edge_delay_ns
     - 0.69
     - 0.61
     - 0.555
     - 0.422
     - 1.03
     - 0.44
   * - clockgen rst_delay=0.3
     - rsti_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=5
     - edge_max_ns
     - 0.84897
     - 0.64066
     - 0.62334
     - 0.62167
     - 0.73858
     - 0.74632
   * - clockgen rst_delay=5
     - en_off_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=5
     - high_min_ns
     - 190.31
     - 193.41
     - 191.38
     - 193.75
     - 191.66
     - 191.87
   * - clockgen rst_delay=5
     - idd_ua
     - 2.5771
     - 3.0078
     - 3.2049
     - 3.6097
     - 2.2742
     - 4.8212
   * - clockgen rst_delay=5
     - nonoverlap_ns
     - 6.2881
     - 4.0054
     - 5.4756
     - 3.6093
     - 5.0479
     - 5.1681
   * - clockgen rst_delay=5
     - p1d_delay_ns
     - 3.0977
     - 2.3975
     - 3.0074
     - 2.454
     - 3.0419
     - 2.8182
   * - clockgen rst_delay=5
     - p2d_delay_ns
     - 3.1635
     - 2.5126
     - 3.0541
     - 2.5122
     - 3.0321
     - 2.8882
   * - clockgen rst_delay=5
     - reset_held_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=5
     - rstc_delay_cycles
     - 0.99963
     - 0.99961
     - 0.99979
     - 0.99933
     - 0.9996
     - 0.99962
   * - clockgen rst_delay=5
     - rstc_edge_delay_ns
     - 0.774
     - 0.445
     - 0.492
     - 0.123
     - 0.875
     - 0.272
   * - clockgen rst_delay=5
     - rstc_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=5
     - rsti_edge_delay_ns
     - 0.921
     - 0.602
     - 0.576
     - 0.392
     - 1.036
     - 0.425
   * - clockgen rst_delay=5
     - rsti_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=550
     - edge_max_ns
     - 0.90871
     - 0.62214
     - 0.61372
     - 0.61694
     - 0.71585
     - 0.60098
   * - clockgen rst_delay=550
     - en_off_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=550
     - high_min_ns
     - 190.3
     - 193.37
     - 191.2
     - 193.73
     - 191.64
     - 191.83
   * - clockgen rst_delay=550
     - idd_ua
     - 2.6013
     - 3.038
     - 3.2447
     - 3.663
     - 2.3054
     - 4.8478
   * - clockgen rst_delay=550
     - nonoverlap_ns
     - 6.3004
     - 4.0666
     - 5.5246
     - 3.6241
     - 4.8957
     - 5.2685
   * - clockgen rst_delay=550
     - p1d_delay_ns
     - 3.1564
     - 2.4397
     - 3.0931
     - 2.4788
     - 3.0426
     - 2.7949
   * - clockgen rst_delay=550
     - p2d_delay_ns
     - 3.1867
     - 2.4972
     - 3.1326
     - 2.5313
     - 3.1153
     - 2.8896
   * - clockgen rst_delay=550
     - reset_held_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=550
     - rstc_delay_cycles
     - 0.99957
     - 0.99923
     - 0.99956
     - 0.99972
     - 0.99968
     - 0.99926
   * - clockgen rst_delay=550
     - rstc_edge_delay_ns
     - 0.813
     - 0.307
     - 0.413
     - 0.31
     - 0.892
     - 0.112
   * - clockgen rst_delay=550
     - rstc_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen rst_delay=550
     - rsti_edge_delay_ns
     - 0.987
     - 0.614
     - 0.589
     - 0.423
     - 1.019
     - 0.408
   * - clockgen rst_delay=550
     - rsti_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=-40 vdd=1.08
     - edge_max_ns
     - 0.90356
     - 0.69277
     - 0.82268
     - 0.665
     - 0.73858
     - 0.72893
   * - clockgen temp=-40 vdd=1.08
     - en_off_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=-40 vdd=1.08
     - high_min_ns
     - 189.27
     - 193.15
     - 189.21
     - 193.18
     - 191.66
     - 191.01
   * - clockgen temp=-40 vdd=1.08
     - idd_ua
     - 2.4422
     - 2.5848
     - 2.4069
     - 2.4979
     - 2.2742
     - 2.7075
   * - clockgen temp=-40 vdd=1.08
     - nonoverlap_ns
     - 6.7386
     - 4.1042
     - 6.7522
     - 3.9777
     - 5.0479
     - 5.6364
   * - clockgen temp=-40 vdd=1.08
     - p1d_delay_ns
     - 3.595
     - 2.6541
     - 3.5948
     - 2.6018
     - 3.0419
     - 3.1996
   * - clockgen temp=-40 vdd=1.08
     - p2d_delay_ns
     - 3.6262
     - 2.6982
     - 3.6315
     - 2.6906
     - 3.0321
     - 3.1233
   * - clockgen temp=-40 vdd=1.08
     - reset_held_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=-40 vdd=1.08
     - rstc_delay_cycles
     - 0.99955
     - 0.99938
     - 0.99967
     - 0.9997
     - 0.9996
     - 0.99982
   * - clockgen temp=-40 vdd=1.08
     - rstc_edge_delay_ns
     - 0.842
     - 0.386
     - 0.889
     - 0.434
     - 0.875
     - 0.492
   * - clockgen temp=-40 vdd=1.08
     - rstc_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=-40 vdd=1.08
     - rsti_edge_delay_ns
     - 1.022
     - 0.636
     - 1.021
     - 0.555
     - 1.036
     - 0.565
   * - clockgen temp=-40 vdd=1.08
     - rsti_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=-40 vdd=1.32
     - edge_max_ns
     - 0.66096
     - 0.49278
     - 0.62334
     - 0.62167
     - 0.67407
     - 0.60591
   * - clockgen temp=-40 vdd=1.32
     - en_off_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=-40 vdd=1.32
     - high_min_ns
     - 191.18
     - 193.7
     - 191.38
     - 193.75
     - 193.44
     - 191.68
   * - clockgen temp=-40 vdd=1.32
     - idd_ua
     - 3.3077
     - 3.7535
     - 3.2049
     - 3.6097
     - 3.0144
     - 4.0146
   * - clockgen temp=-40 vdd=1.32
     - nonoverlap_ns
     - 5.5146
     - 3.6971
     - 5.4756
     - 3.6093
     - 3.8986
     - 5.1687
   * - clockgen temp=-40 vdd=1.32
     - p1d_delay_ns
     - 3.0809
     - 2.4477
     - 3.0074
     - 2.454
     - 2.4782
     - 2.9914
   * - clockgen temp=-40 vdd=1.32
     - p2d_delay_ns
     - 3.136
     - 2.5068
     - 3.0541
     - 2.5122
     - 2.618
     - 3.0549
   * - clockgen temp=-40 vdd=1.32
     - reset_held_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=-40 vdd=1.32
     - rstc_delay_cycles
     - 0.99935
     - 0.99973
     - 0.99979
     - 0.99933
     - 0.99963
     - 0.99941
   * - clockgen temp=-40 vdd=1.32
     - rstc_edge_delay_ns
     - 0.309
     - 0.283
     - 0.492
     - 0.123
     - 0.46
     - 0.142
   * - clockgen temp=-40 vdd=1.32
     - rstc_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=-40 vdd=1.32
     - rsti_edge_delay_ns
     - 0.568
     - 0.39
     - 0.576
     - 0.392
     - 0.607
     - 0.379
   * - clockgen temp=-40 vdd=1.32
     - rsti_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=85 vdd=1.08
     - edge_max_ns
     - 0.84897
     - 0.64066
     - 0.78566
     - 0.56444
     - 0.86503
     - 0.71049
   * - clockgen temp=85 vdd=1.08
     - en_off_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=85 vdd=1.08
     - high_min_ns
     - 190.31
     - 193.41
     - 190.12
     - 193.33
     - 192.38
     - 191.32
   * - clockgen temp=85 vdd=1.08
     - idd_ua
     - 2.5771
     - 3.0078
     - 2.5085
     - 2.9288
     - 2.3883
     - 3.204
   * - clockgen temp=85 vdd=1.08
     - nonoverlap_ns
     - 6.2881
     - 4.0054
     - 6.1311
     - 4.0074
     - 4.5889
     - 5.459
   * - clockgen temp=85 vdd=1.08
     - p1d_delay_ns
     - 3.0977
     - 2.3975
     - 3.1899
     - 2.4607
     - 2.6483
     - 2.9103
   * - clockgen temp=85 vdd=1.08
     - p2d_delay_ns
     - 3.1635
     - 2.5126
     - 3.169
     - 2.4574
     - 2.7028
     - 2.9711
   * - clockgen temp=85 vdd=1.08
     - reset_held_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=85 vdd=1.08
     - rstc_delay_cycles
     - 0.99963
     - 0.99961
     - 0.99955
     - 0.99981
     - 0.99948
     - 0.9996
   * - clockgen temp=85 vdd=1.08
     - rstc_edge_delay_ns
     - 0.774
     - 0.445
     - 0.769
     - 0.431
     - 0.747
     - 0.379
   * - clockgen temp=85 vdd=1.08
     - rstc_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=85 vdd=1.08
     - rsti_edge_delay_ns
     - 0.921
     - 0.602
     - 0.947
     - 0.507
     - 0.953
     - 0.541
   * - clockgen temp=85 vdd=1.08
     - rsti_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=85 vdd=1.32
     - edge_max_ns
     - 0.84629
     - 0.61014
     - 0.70718
     - 0.58738
     - 0.62656
     - 0.74632
   * - clockgen temp=85 vdd=1.32
     - en_off_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=85 vdd=1.32
     - high_min_ns
     - 191.52
     - 193.86
     - 191.43
     - 193.82
     - 193.53
     - 191.87
   * - clockgen temp=85 vdd=1.32
     - idd_ua
     - 3.5534
     - 4.3755
     - 3.4632
     - 4.307
     - 3.2614
     - 4.8212
   * - clockgen temp=85 vdd=1.32
     - nonoverlap_ns
     - 5.4206
     - 3.7008
     - 5.479
     - 3.7031
     - 3.9906
     - 5.1681
   * - clockgen temp=85 vdd=1.32
     - p1d_delay_ns
     - 2.8596
     - 2.3244
     - 2.899
     - 2.3292
     - 2.3588
     - 2.8182
   * - clockgen temp=85 vdd=1.32
     - p2d_delay_ns
     - 2.9156
     - 2.3684
     - 2.9543
     - 2.3731
     - 2.4456
     - 2.8882
   * - clockgen temp=85 vdd=1.32
     - reset_held_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=85 vdd=1.32
     - rstc_delay_cycles
     - 0.99962
     - 0.99928
     - 0.99943
     - 0.99976
     - 0.99959
     - 0.99962
   * - clockgen temp=85 vdd=1.32
     - rstc_edge_delay_ns
     - 0.511
     - 0.118
     - 0.347
     - 0.318
     - 0.472
     - 0.272
   * - clockgen temp=85 vdd=1.32
     - rstc_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - clockgen temp=85 vdd=1.32
     - rsti_edge_delay_ns
     - 0.663
     - 0.406
     - 0.574
     - 0.415
     - 0.636
     - 0.425
   * - clockgen temp=85 vdd=1.32
     - rsti_release_cycles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - comparator
     - decisions_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - comparator
     - idd_ua
     - 11.645
     - 17.346
     - 11.958
     - 17.123
     - 15.418
     - 13.205
   * - comparator
     - kickback_mv
     - 0.22858
     - 0.47012
     - 0.49229
     - 0.66004
     - 0.38742
     - 0.47177
   * - comparator
     - kickback_side_mv
     - 0.74728
     - 1.5822
     - 0.96788
     - 1.5012
     - 0.81158
     - 1.3104
   * - comparator
     - offset_mv
     - -0.125
     - 0.125
     - 0.125
     - 0.125
     - -0.375
     - -0.375
   * - comparator
     - q_preset_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - comparator
     - resolve_ns
     - 1.6925
     - 0.83177
     - 0.89242
     - 0.52499
     - 3.1373
     - 0.60433
   * - modulator dc=0.0 rst_delay=20n
     - bitstream_mean
     - 0.007812
     - 0.007812
     - 0.007812
     - 
     - 0
     - 0.007812
   * - modulator dc=0.0 rst_delay=20n
     - mean_error
     - 0.007812
     - 0.007812
     - 0.007812
     - 
     - 0
     - 0.007812
   * - modulator dc=0.0 rst_delay=20n
     - power_mw
     - 0.286
     - 0.4256
     - 0.3447
     - 
     - 0.3746
     - 0.3883
   * - modulator dc=0.0 rst_delay=20n
     - run
     - 
     - 
     - 
     - no figure
     - 
     - 
   * - ota_stb
     - run
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
   * - resonator
     - g_milli
     - 1.6685
     - 
     - 
     - 
     - 1.679
     - 1.6732
   * - resonator
     - offset_uv
     - -1.8955
     - 
     - 
     - 
     - -1.9576
     - -2.8051
   * - resonator
     - run
     - 
     - no figure
     - no figure
     - no figure
     - 
     - 
   * - resonator
     - x1a
     - -0.00050438
     - 
     - 
     - 
     - -0.00050738
     - -0.00050964
   * - resonator
     - x1b
     - -0.0085433
     - 
     - 
     - 
     - -0.0085979
     - -0.008586
   * - resonator
     - x1c
     - -0.0095514
     - 
     - 
     - 
     - -0.0096127
     - -0.0096003
   * - resonator
     - x1d
     - -0.0015731
     - 
     - 
     - 
     - -0.0015848
     - -0.0016136
   * - switch
     - ron_kohm
     - 2.5245
     - 1.48
     - 
     - 
     - 1.4533
     - 1.8934
   * - switch
     - run
     - 
     - 
     - no figure
     - no figure
     - 
     - 
   * - switch
     - thd_db
     - -124.46
     - -113.47
     - 
     - 
     - -121.25
     - -120.75
   * - switch
     - vdbl_8cycles_v
     - 1.8749
     - 1.7533
     - 
     - 
     - 1.7561
     - 2.3346
   * - switch
     - vdbl_min_v
     - 1.8983
     - 1.7805
     - 
     - 
     - 1.7762
     - 2.3705

The runs below gave no figure, with the reason that signoff printed.

- switch at ss_cold_high: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/crossings/blocks/spec/switch/ss_cold_high/run.log
- switch at ff_cold_high: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/crossings/blocks/spec/switch/ff_cold_high/run.log
- ota_stb at ss_hot_low: settled_vdbl_p1=1.8714, settled_fa_p1=1.8724, settled_fb_p1=1.08, settled_bias_ng_p1=0.2441, settled_bias_pg_p1=0.56509, settled_s1p_p1=0.53782, settled_s1n_p1=0.53782, settled_s2p_p1=0.5361, settled_s2n_p1=0.5361, settled_cmfb1_p1=0.29609, settled_cmfb2_p1=0.29625, settled_x1p_p1=0.53989, settled_x1n_p1=0.54083, settled_x2p_p1=0.54014, settled_x2n_p1=0.54102, settled_vdbl_p2=1.8792, settled_fa_p2=1.08, settled_fb_p2=1.8802, settled_bias_ng_p2=0.24411, settled_bias_pg_p2=0.56509, settled_s1p_p2=0.54182, settled_s1n_p2=0.54211, settled_s2p_p2=0.54163, settled_s2n_p2=0.54188, settled_cmfb1_p2=0.29569, settled_cmfb2_p2=0.29572, settled_x1p_p2=0.62977, settled_x1n_p2=0.45541, settled_x2p_p2=0.61672, settled_x2n_p2=0.46858 and 30 more
- ota_stb at ff_hot_low: settled_vdbl_p1=1.7453, settled_fa_p1=1.7465, settled_fb_p1=1.08, settled_bias_ng_p1=0.18133, settled_bias_pg_p1=0.62975, settled_s1p_p1=0.53545, settled_s1n_p1=0.53545, settled_s2p_p1=0.53294, settled_s2n_p1=0.53294, settled_cmfb1_p1=0.22094, settled_cmfb2_p1=0.22116, settled_x1p_p1=0.53913, settled_x1n_p1=0.53986, settled_x2p_p1=0.53947, settled_x2n_p1=0.54013, settled_vdbl_p2=1.7516, settled_fa_p2=1.08, settled_fb_p2=1.7528, settled_bias_ng_p2=0.18133, settled_bias_pg_p2=0.62975, settled_s1p_p2=0.5424, settled_s1n_p2=0.5427, settled_s2p_p2=0.54254, settled_s2n_p2=0.5428, settled_cmfb1_p2=0.22029, settled_cmfb2_p2=0.22029, settled_x1p_p2=0.63081, settled_x1n_p2=0.45586, settled_x2p_p2=0.61757, settled_x2n_p2=0.46901 and 30 more
- ota_stb at ss_cold_high: settled_vdbl_p1=2.334, settled_fa_p1=2.3347, settled_fb_p1=1.32, settled_bias_ng_p1=0.33216, settled_bias_pg_p1=0.76662, settled_s1p_p1=0.65838, settled_s1n_p1=0.65838, settled_s2p_p1=0.65626, settled_s2n_p1=0.65626, settled_cmfb1_p1=0.36903, settled_cmfb2_p1=0.3692, settled_x1p_p1=0.66121, settled_x1n_p1=0.66201, settled_x2p_p1=0.66147, settled_x2n_p1=0.66221, settled_vdbl_p2=2.3467, settled_fa_p2=1.32, settled_fb_p2=2.3474, settled_bias_ng_p2=0.33216, settled_bias_pg_p2=0.76662, settled_s1p_p2=0.66352, settled_s1n_p2=0.66366, settled_s2p_p2=0.66273, settled_s2n_p2=0.66285, settled_cmfb1_p2=0.3686, settled_cmfb2_p2=0.36867, settled_x1p_p2=0.752, settled_x1n_p2=0.57728, settled_x2p_p2=0.73906, settled_x2n_p2=0.59046 and 30 more
- ota_stb at ff_cold_high: settled_vdbl_p1=2.2111, settled_fa_p1=2.2118, settled_fb_p1=1.32, settled_bias_ng_p1=0.26185, settled_bias_pg_p1=0.8366, settled_s1p_p1=0.65809, settled_s1n_p1=0.65809, settled_s2p_p1=0.65499, settled_s2n_p1=0.65499, settled_cmfb1_p1=0.28621, settled_cmfb2_p1=0.28646, settled_x1p_p1=0.66294, settled_x1n_p1=0.66333, settled_x2p_p1=0.66335, settled_x2n_p1=0.66358, settled_vdbl_p2=2.2227, settled_fa_p2=1.32, settled_fb_p2=2.2235, settled_bias_ng_p2=0.26185, settled_bias_pg_p2=0.8366, settled_s1p_p2=0.66632, settled_s1n_p2=0.66646, settled_s2p_p2=0.6647, settled_s2n_p2=0.66481, settled_cmfb1_p2=0.28552, settled_cmfb2_p2=0.28566, settled_x1p_p2=0.75595, settled_x1n_p2=0.58044, settled_x2p_p2=0.74307, settled_x2n_p2=0.59363 and 30 more
- ota_stb at ss_passives_bcs: settled_vdbl_p1=1.7513, settled_fa_p1=1.7525, settled_fb_p1=1.08, settled_bias_ng_p1=0.34305, settled_bias_pg_p1=0.49997, settled_s1p_p1=0.53797, settled_s1n_p1=0.53797, settled_s2p_p1=0.53567, settled_s2n_p1=0.53567, settled_cmfb1_p1=0.39398, settled_cmfb2_p1=0.39415, settled_x1p_p1=0.54012, settled_x1n_p1=0.54128, settled_x2p_p1=0.54038, settled_x2n_p1=0.54155, settled_vdbl_p2=1.7617, settled_fa_p2=1.08, settled_fb_p2=1.7629, settled_bias_ng_p2=0.34305, settled_bias_pg_p2=0.49997, settled_s1p_p2=0.54176, settled_s1n_p2=0.54203, settled_s2p_p2=0.54122, settled_s2n_p2=0.54144, settled_cmfb1_p2=0.39366, settled_cmfb2_p2=0.39371, settled_x1p_p2=0.62988, settled_x1n_p2=0.45531, settled_x2p_p2=0.61661, settled_x2n_p2=0.46872 and 30 more
- ota_stb at ff_passives_wcs: settled_vdbl_p1=2.3215, settled_fa_p1=2.3222, settled_fb_p1=1.32, settled_bias_ng_p1=0.16455, settled_bias_pg_p1=0.90444, settled_s1p_p1=0.65491, settled_s1n_p1=0.65491, settled_s2p_p1=0.65233, settled_s2n_p1=0.65233, settled_cmfb1_p1=0.18285, settled_cmfb2_p1=0.18312, settled_x1p_p1=0.65899, settled_x1n_p1=0.65966, settled_x2p_p1=0.65919, settled_x2n_p1=0.6598, settled_vdbl_p2=2.334, settled_fa_p2=1.32, settled_fb_p2=2.3347, settled_bias_ng_p2=0.16455, settled_bias_pg_p2=0.90444, settled_s1p_p2=0.66294, settled_s1n_p2=0.6631, settled_s2p_p2=0.66317, settled_s2n_p2=0.6633, settled_cmfb1_p2=0.18198, settled_cmfb2_p2=0.18196, settled_x1p_p2=0.75113, settled_x1n_p2=0.57632, settled_x2p_p2=0.73789, settled_x2n_p2=0.58911 and 30 more
- resonator at ff_hot_low: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.10651e-06, timestep = 2.5e-21: trouble with node "vcm", run simulation(s) aborted and 1 more; see build/crossings/blocks/spec/resonator/ff_hot_low/run.log
- resonator at ss_cold_high: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/blocks/spec/resonator/ss_cold_high/run.log
- resonator at ff_cold_high: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/blocks/spec/resonator/ff_cold_high/run.log
- modulator dc=0.0 rst_delay=20n at ff_cold_high: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/modulator/spec/modulator/ff_cold_high_dc_0.0_rst_delay_20n/run.log
