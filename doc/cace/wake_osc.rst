wake_osc CACE datasheet
=======================

CACE 2.13.0 ran the datasheet ``cace/wake_osc.yaml`` on the netlist that ``signoff extract`` writes for ``wake_osc`` (make datasheet, the run of commit 650f4e2). The 127 runs took 15.6 minutes with 3 jobs. Every run of the tran testbench template (``cace/templates/tran_tb.sch``) wrote its figures and its raw vectors, and each raw file was read again by ``vernal_tick.datasheet.reading``. Area, drc and lvs are judged by ``signoff run`` and are not part of this datasheet.

1. Specification
----------------

The table below gives each result of the datasheet with its limits, the least, median and greatest value over the result's conditions, and CACE's status.

+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| Parameter        | Result         | Min limit      | Max limit      | Least     | Median    | Greatest | Unit    | Runs | CACE |
+==================+================+================+================+===========+===========+==========+=========+======+======+
| tran_typical     | freq_tt        | 10 Hz          | 1000 Hz        | 20.97     | 20.97     | 20.97    | Hz      | 1    | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| tran_typical     | power_tt       |                | 1 nW           | 0.1008    | 0.1008    | 0.1008   | nW      | 1    | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| tran_corners     | freq_range     | 0.5 Hz         | 20000 Hz       | 1.293     | 47.17     | 310.3    | Hz      | 20   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| tran_corners     | vol            |                | 10 %           | 8.905e-09 | 3.787e-06 | 0.001379 | %       | 20   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| tran_corners     | voh            | 90 %           |                | 97.61     | 99.94     | 100      | %       | 20   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| tran_corners     | startup        |                | 3 periods      | 0.8533    | 0.9767    | 1.038    | periods | 20   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| tran_corners     | edges_least    | 1              | 1              | 1         | 1         | 1        |         | 20   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| tran_corners     | edges_greatest | 1              | 1              | 1         | 1         | 1        |         | 20   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| tran_corners     | duty           | 40 % (no fail) | 60 % (no fail) | 11.73     | 31.52     | 39.64    | %       | 20   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| power_ff_hot     | power_ff_hot   |                | 50 nW          | 10.49     | 10.49     | 10.49    | nW      | 1    | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| freq_mismatch    | freq_spread    | any            | any            | 20.69     | 20.99     | 21.37    | Hz      | 30   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| freq_mismatch_fs | freq_spread_fs | any            | any            | 1.274     | 1.296     | 1.326    | Hz      | 30   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| freq_mismatch_sf | freq_spread_sf | any            | any            | 306.7     | 310.6     | 315      | Hz      | 30   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| tran_supply      | freq           |                |                | 2.702     | 21.59     | 172.5    | Hz      | 15   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+
| tran_supply      | power          |                |                | 0.007397  | 0.672     | 7.938    | nW      | 15   | Pass |
+------------------+----------------+----------------+----------------+-----------+-----------+----------+---------+------+------+

Duty is a stretch row and carries no fail in the datasheet, so CACE marks it as passing, but 20 of the 20 corner points lie outside 40 % to 60 % (11.7 % to 39.6 %).

2. Corner points
----------------

The 20 corner points of the specification read as follows (parameter ``tran_corners``). Start-up is counted in periods from the end of the 100 us supply ramp.

+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| Point           | Frequency (Hz) | Power (nW) | VOL (%)  | VOH (%) | Duty (%) | Start-up (periods) | Start-up (ms) | Rises per ring period |
+=================+================+============+==========+=========+==========+====================+===============+=======================+
| tt, 0 C, 1.0 V  | 2.702          | 0.007397   | 1.05e-08 | 100     | 36.8     | 1.04               | 384.1         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| tt, 0 C, 1.8 V  | 3.165          | 4.183      | 7.86e-05 | 99.39   | 19.5     | 0.962              | 304           | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| tt, 60 C, 1.0 V | 155            | 0.3885     | 2.26e-06 | 100     | 38.2     | 1.03               | 6.634         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| tt, 60 C, 1.8 V | 172.5          | 7.938      | 8.32e-06 | 99.54   | 24.5     | 0.958              | 5.551         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| ss, 0 C, 1.0 V  | 1.627          | 0.004358   | 1.37e-08 | 100     | 36.8     | 0.871              | 535.1         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| ss, 0 C, 1.8 V  | 1.91           | 3.633      | 7.24e-05 | 99.35   | 19.3     | 1.01               | 528.1         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| ss, 60 C, 1.0 V | 101.4          | 0.2453     | 2.58e-06 | 100     | 38.1     | 1.03               | 10.14         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| ss, 60 C, 1.8 V | 113.2          | 6.001      | 4.99e-06 | 99.58   | 24.5     | 0.955              | 8.432         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| ff, 0 C, 1.0 V  | 4.53           | 0.0123     | 1.12e-08 | 100     | 36.7     | 0.86               | 189.8         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| ff, 0 C, 1.8 V  | 5.284          | 4.957      | 8.55e-05 | 99.39   | 19.7     | 0.999              | 189           | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| ff, 60 C, 1.0 V | 238.2          | 0.5996     | 2.04e-06 | 100     | 38.1     | 1.03               | 4.309         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| ff, 60 C, 1.8 V | 264.2          | 10.49      | 1.02e-05 | 99.46   | 24.5     | 0.956              | 3.618         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| sf, 0 C, 1.0 V  | 5.825          | 0.01443    | 1.07e-08 | 100     | 38.7     | 1.02               | 175.1         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| sf, 0 C, 1.8 V  | 6.658          | 3.27       | 5.74e-06 | 99.87   | 25       | 0.991              | 148.8         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| sf, 60 C, 1.0 V | 284.7          | 0.654      | 2.07e-06 | 100     | 39.6     | 1.02               | 3.596         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| sf, 60 C, 1.8 V | 310.3          | 8.09       | 8.11e-06 | 99.89   | 28.8     | 0.937              | 3.019         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| fs, 0 C, 1.0 V  | 1.293          | 0.004144   | 8.9e-09  | 100     | 34.2     | 0.853              | 659.8         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| fs, 0 C, 1.8 V  | 1.553          | 5.823      | 0.000459 | 97.61   | 11.7     | 0.963              | 619.9         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| fs, 60 C, 1.0 V | 87.68          | 0.2399     | 2.45e-06 | 100     | 36.1     | 1.01               | 11.52         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+
| fs, 60 C, 1.8 V | 100.2          | 9.263      | 0.00138  | 98.31   | 18       | 0.913              | 9.114         | 1 / 1                 |
+-----------------+----------------+------------+----------+---------+----------+--------------------+---------------+-----------------------+

3. Supply and temperature
-------------------------

Frequency and total power at tt over supply and temperature (parameter ``tran_supply``) are tabled below and plotted in ``wake_osc_supply.png``.

+---------+---------+----------+----------+----------+----------+----------+
| VDD (V) | 0 C, Hz | 0 C, nW  | 27 C, Hz | 27 C, nW | 60 C, Hz | 60 C, nW |
+=========+=========+==========+==========+==========+==========+==========+
| 1       | 2.702   | 0.007397 | 20.46    | 0.05284  | 155      | 0.3885   |
+---------+---------+----------+----------+----------+----------+----------+
| 1.2     | 2.789   | 0.01826  | 20.97    | 0.1008   | 157.6    | 0.672    |
+---------+---------+----------+----------+----------+----------+----------+
| 1.4     | 2.89    | 0.09392  | 21.59    | 0.2719   | 161.3    | 1.217    |
+---------+---------+----------+----------+----------+----------+----------+
| 1.6     | 3.026   | 0.7332   | 22.44    | 1.225    | 166.1    | 2.85     |
+---------+---------+----------+----------+----------+----------+----------+
| 1.8     | 3.165   | 4.183    | 23.41    | 5.337    | 172.5    | 7.938    |
+---------+---------+----------+----------+----------+----------+----------+

.. image:: wake_osc_supply.png

4. Mismatch
-----------

The frequency under mismatch was run at the points below with the same 30 seeds (1 to 30), each in the kit's mismatch section of its corner. Sigma is the sample standard deviation over the samples that gave a frequency. Every sample gave a frequency.

+--------------------+------------------+-----------+------------+---------------------+--------------------------+---------------+
| Point              | Parameter        | Mean (Hz) | Sigma (Hz) | Sigma over mean (%) | Samples with a frequency | Seeds without |
+====================+==================+===========+============+=====================+==========================+===============+
| tt_mm, 27 C, 1.2 V | freq_mismatch    | 20.999    | 0.146      | 0.695               | 30 of 30                 | none          |
+--------------------+------------------+-----------+------------+---------------------+--------------------------+---------------+
| fs_mm, 0 C, 1.0 V  | freq_mismatch_fs | 1.2972    | 0.0111     | 0.856               | 30 of 30                 | none          |
+--------------------+------------------+-----------+------------+---------------------+--------------------------+---------------+
| sf_mm, 60 C, 1.8 V | freq_mismatch_sf | 310.69    | 1.79       | 0.578               | 30 of 30                 | none          |
+--------------------+------------------+-----------+------------+---------------------+--------------------------+---------------+

5. Second reading
-----------------

The second reading counts rising crossings of OUT through VDD/2 over whole periods and integrates the supply charge over the same periods, with its own window and crossing search, and checks that the last sample of v(VDD) equals the condition's supply within 1 mV. It agrees with CACE's figures within 1 % at every run. The largest differences are -0.0004 % in frequency (tran_corners, fs, 60 C, 1.8 V) and +0.0151 % in power (freq_mismatch_sf, sf_mm, 60 C, 1.8 V). At tt, 27 C, 1.2 V the second reading gives 20.966 Hz and 0.10076 nW, against signoff's freq_tt of 20.966 Hz and power_tt of 0.10076 nW (signoff sim of the tran bench on the same netlist), +0.000 % and -0.003 % apart, inside the 2 % allowed.

The table below gives every run.

+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| Parameter        | Point                       | CACE Hz | Second Hz | Diff. % | CACE nW   | Second nW | Diff. % | Periods |
+==================+=============================+=========+===========+=========+===========+===========+=========+=========+
| tran_typical     | tt, 27 C, 1.2 V             | 20.9657 | 20.9657   | +0.000  | 0.10076   | 0.10076   | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | tt, 0 C, 1.0 V              | 2.70171 | 2.70171   | -0.000  | 0.0073971 | 0.0073971 | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | ss, 0 C, 1.0 V              | 1.62734 | 1.62734   | +0.000  | 0.0043579 | 0.0043579 | +0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | ff, 0 C, 1.0 V              | 4.53    | 4.53      | +0.000  | 0.012297  | 0.012297  | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | sf, 0 C, 1.0 V              | 5.82548 | 5.82548   | -0.000  | 0.014431  | 0.014431  | -0.003  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | fs, 0 C, 1.0 V              | 1.29318 | 1.29318   | -0.000  | 0.0041441 | 0.0041439 | -0.004  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | tt, 60 C, 1.0 V             | 154.984 | 154.984   | +0.000  | 0.38854   | 0.38855   | +0.001  | 9       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | ss, 60 C, 1.0 V             | 101.384 | 101.384   | -0.000  | 0.24534   | 0.24534   | +0.000  | 9       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | ff, 60 C, 1.0 V             | 238.206 | 238.206   | +0.000  | 0.59963   | 0.59963   | -0.001  | 9       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | sf, 60 C, 1.0 V             | 284.718 | 284.718   | -0.000  | 0.65404   | 0.65405   | +0.001  | 9       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | fs, 60 C, 1.0 V             | 87.6783 | 87.6783   | -0.000  | 0.23992   | 0.23992   | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | tt, 0 C, 1.8 V              | 3.16469 | 3.16469   | +0.000  | 4.1834    | 4.1835    | +0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | ss, 0 C, 1.8 V              | 1.90987 | 1.90987   | +0.000  | 3.6329    | 3.6329    | +0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | ff, 0 C, 1.8 V              | 5.28394 | 5.28394   | +0.000  | 4.9566    | 4.957     | +0.008  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | sf, 0 C, 1.8 V              | 6.65798 | 6.65798   | +0.000  | 3.2695    | 3.2698    | +0.007  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | fs, 0 C, 1.8 V              | 1.55298 | 1.55298   | +0.000  | 5.8225    | 5.8225    | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | tt, 60 C, 1.8 V             | 172.535 | 172.535   | +0.000  | 7.9384    | 7.9388    | +0.006  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | ss, 60 C, 1.8 V             | 113.204 | 113.204   | +0.000  | 6.0012    | 6.0017    | +0.009  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | ff, 60 C, 1.8 V             | 264.186 | 264.186   | -0.000  | 10.491    | 10.491    | +0.004  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | sf, 60 C, 1.8 V             | 310.259 | 310.259   | -0.000  | 8.0896    | 8.0906    | +0.012  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_corners     | fs, 60 C, 1.8 V             | 100.18  | 100.18    | -0.000  | 9.2626    | 9.2631    | +0.005  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| power_ff_hot     | ff, 60 C, 1.8 V             | 264.186 | 264.186   | -0.000  | 10.491    | 10.491    | +0.004  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 1  | 20.841  | 20.841    | +0.000  | 0.10127   | 0.10127   | +0.003  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 2  | 21.0857 | 21.0857   | -0.000  | 0.10285   | 0.10285   | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 3  | 20.6877 | 20.6877   | -0.000  | 0.09961   | 0.099608  | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 4  | 20.9883 | 20.9883   | +0.000  | 0.1013    | 0.1013    | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 5  | 20.9407 | 20.9407   | +0.000  | 0.10171   | 0.10171   | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 6  | 20.837  | 20.837    | -0.000  | 0.10034   | 0.10034   | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 7  | 20.9554 | 20.9554   | -0.000  | 0.098164  | 0.098163  | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 8  | 20.9333 | 20.9333   | -0.000  | 0.10071   | 0.10071   | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 9  | 21.1199 | 21.1199   | +0.000  | 0.1004    | 0.1004    | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 10 | 21.143  | 21.143    | +0.000  | 0.10241   | 0.10241   | +0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 11 | 21.0195 | 21.0195   | -0.000  | 0.10343   | 0.10342   | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 12 | 20.9202 | 20.9202   | +0.000  | 0.10353   | 0.10353   | +0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 13 | 20.939  | 20.939    | +0.000  | 0.099969  | 0.099961  | -0.008  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 14 | 20.8913 | 20.8913   | -0.000  | 0.10082   | 0.10082   | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 15 | 21.3674 | 21.3674   | +0.000  | 0.10074   | 0.10073   | -0.009  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 16 | 21.1044 | 21.1044   | +0.000  | 0.10475   | 0.10475   | -0.004  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 17 | 20.9832 | 20.9832   | +0.000  | 0.10356   | 0.10356   | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 18 | 20.9585 | 20.9585   | +0.000  | 0.099358  | 0.099356  | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 19 | 21.0884 | 21.0884   | +0.000  | 0.10054   | 0.10054   | -0.005  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 20 | 21.0104 | 21.0104   | +0.000  | 0.099791  | 0.099792  | +0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 21 | 21.1932 | 21.1932   | +0.000  | 0.10339   | 0.1034    | +0.008  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 22 | 20.709  | 20.709    | +0.000  | 0.097936  | 0.097933  | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 23 | 20.8036 | 20.8036   | +0.000  | 0.10052   | 0.10053   | +0.004  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 24 | 21.1896 | 21.1896   | +0.000  | 0.10167   | 0.10167   | -0.005  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 25 | 21.0721 | 21.0721   | +0.000  | 0.10077   | 0.10077   | +0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 26 | 21.1249 | 21.1249   | -0.000  | 0.097845  | 0.097843  | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 27 | 20.9593 | 20.9593   | +0.000  | 0.10481   | 0.10481   | +0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 28 | 21.0317 | 21.0317   | +0.000  | 0.10266   | 0.10265   | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 29 | 21.1247 | 21.1247   | +0.000  | 0.10166   | 0.10166   | -0.004  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch    | tt_mm, 27 C, 1.2 V, seed 30 | 20.9584 | 20.9584   | -0.000  | 0.10391   | 0.10391   | +0.003  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 1   | 1.28595 | 1.28595   | -0.000  | 0.0041729 | 0.0041731 | +0.006  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 2   | 1.30535 | 1.30535   | +0.000  | 0.0042457 | 0.0042457 | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 3   | 1.27444 | 1.27444   | +0.000  | 0.0040893 | 0.0040893 | +0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 4   | 1.29674 | 1.29674   | +0.000  | 0.0041765 | 0.0041765 | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 5   | 1.29103 | 1.29103   | -0.000  | 0.0041875 | 0.0041875 | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 6   | 1.28439 | 1.28439   | -0.000  | 0.0041173 | 0.0041172 | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 7   | 1.29532 | 1.29532   | -0.000  | 0.0040105 | 0.0040106 | +0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 8   | 1.2905  | 1.2905    | +0.000  | 0.0041397 | 0.0041397 | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 9   | 1.30698 | 1.30698   | -0.000  | 0.0041158 | 0.0041158 | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 10  | 1.30694 | 1.30694   | +0.000  | 0.0042218 | 0.0042218 | +0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 11  | 1.30032 | 1.30032   | -0.000  | 0.004287  | 0.0042868 | -0.004  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 12  | 1.29035 | 1.29035   | -0.000  | 0.0042834 | 0.0042836 | +0.006  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 13  | 1.29306 | 1.29306   | +0.000  | 0.0040944 | 0.0040945 | +0.003  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 14  | 1.28923 | 1.28923   | +0.000  | 0.0041447 | 0.0041446 | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 15  | 1.32623 | 1.32623   | -0.000  | 0.0041454 | 0.0041455 | +0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 16  | 1.30428 | 1.30428   | -0.000  | 0.0043427 | 0.0043428 | +0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 17  | 1.29423 | 1.29423   | -0.000  | 0.0042808 | 0.0042809 | +0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 18  | 1.29388 | 1.29388   | +0.000  | 0.0040737 | 0.0040735 | -0.005  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 19  | 1.30285 | 1.30285   | +0.000  | 0.0041333 | 0.0041333 | +0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 20  | 1.29773 | 1.29773   | +0.000  | 0.0040932 | 0.0040931 | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 21  | 1.31188 | 1.31188   | +0.000  | 0.0042794 | 0.0042794 | +0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 22  | 1.27656 | 1.27656   | +0.000  | 0.0040035 | 0.0040035 | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 23  | 1.28286 | 1.28286   | +0.000  | 0.0041358 | 0.0041356 | -0.003  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 24  | 1.31175 | 1.31175   | -0.000  | 0.0041924 | 0.0041923 | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 25  | 1.30293 | 1.30293   | -0.000  | 0.004145  | 0.0041453 | +0.007  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 26  | 1.30901 | 1.30901   | +0.000  | 0.0039992 | 0.0039993 | +0.003  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 27  | 1.29389 | 1.29389   | +0.000  | 0.004348  | 0.004348  | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 28  | 1.29833 | 1.29833   | +0.000  | 0.0042414 | 0.0042412 | -0.003  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 29  | 1.30629 | 1.30629   | -0.000  | 0.0041917 | 0.0041914 | -0.007  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_fs | fs_mm, 0 C, 1.0 V, seed 30  | 1.29348 | 1.29348   | +0.000  | 0.0043036 | 0.0043037 | +0.004  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 1  | 308.728 | 308.728   | +0.000  | 8.0297    | 8.0303    | +0.008  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 2  | 311.685 | 311.685   | +0.000  | 8.143     | 8.1437    | +0.009  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 3  | 306.695 | 306.695   | -0.000  | 8.0206    | 8.0215    | +0.011  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 4  | 310.554 | 310.554   | -0.000  | 8.0355    | 8.0365    | +0.013  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 5  | 309.977 | 309.977   | -0.000  | 8.1295    | 8.13      | +0.007  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 6  | 308.717 | 308.717   | +0.000  | 7.9795    | 7.9801    | +0.007  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 7  | 310.073 | 310.073   | +0.000  | 8.0457    | 8.0464    | +0.009  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 8  | 309.875 | 309.874   | -0.000  | 8.1164    | 8.117     | +0.008  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 9  | 312.128 | 312.128   | -0.000  | 8.0204    | 8.0216    | +0.015  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 10 | 312.439 | 312.439   | +0.000  | 8.065     | 8.0659    | +0.011  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 11 | 310.756 | 310.756   | -0.000  | 8.253     | 8.254     | +0.012  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 12 | 309.776 | 309.776   | +0.000  | 8.1951    | 8.1957    | +0.007  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 13 | 310.004 | 310.004   | -0.000  | 8.2443    | 8.245     | +0.008  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 14 | 309.377 | 309.377   | -0.000  | 7.9816    | 7.9821    | +0.006  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 15 | 315.015 | 315.015   | +0.000  | 8.163     | 8.1642    | +0.015  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 16 | 311.966 | 311.966   | -0.000  | 8.2488    | 8.2497    | +0.010  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 17 | 310.699 | 310.699   | +0.000  | 8.2056    | 8.2063    | +0.008  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 18 | 310.283 | 310.283   | -0.000  | 7.9918    | 7.9928    | +0.012  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 19 | 311.894 | 311.894   | +0.000  | 8.2349    | 8.2355    | +0.008  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 20 | 310.847 | 310.847   | -0.000  | 8.0247    | 8.0256    | +0.012  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 21 | 313.06  | 313.06    | -0.000  | 8.2403    | 8.2413    | +0.012  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 22 | 306.946 | 306.946   | -0.000  | 7.9624    | 7.963     | +0.007  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 23 | 308.305 | 308.305   | -0.000  | 8.1693    | 8.1701    | +0.010  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 24 | 312.984 | 312.984   | +0.000  | 8.2227    | 8.2236    | +0.011  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 25 | 311.611 | 311.611   | +0.000  | 8.0512    | 8.0521    | +0.011  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 26 | 312.219 | 312.219   | +0.000  | 7.9905    | 7.9913    | +0.010  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 27 | 310.222 | 310.222   | +0.000  | 8.2639    | 8.2646    | +0.008  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 28 | 311.199 | 311.199   | +0.000  | 8.1482    | 8.1487    | +0.006  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 29 | 312.3   | 312.3     | -0.000  | 8.1529    | 8.1536    | +0.008  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| freq_mismatch_sf | sf_mm, 60 C, 1.8 V, seed 30 | 310.252 | 310.252   | +0.000  | 8.1842    | 8.1849    | +0.010  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 0 C, 1.0 V              | 2.70171 | 2.70171   | -0.000  | 0.0073971 | 0.0073971 | -0.000  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 27 C, 1.0 V             | 20.4617 | 20.4617   | -0.000  | 0.052841  | 0.052841  | -0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 60 C, 1.0 V             | 154.984 | 154.984   | +0.000  | 0.38854   | 0.38855   | +0.001  | 9       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 0 C, 1.2 V              | 2.78863 | 2.78863   | -0.000  | 0.018256  | 0.018256  | +0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 27 C, 1.2 V             | 20.9657 | 20.9657   | +0.000  | 0.10076   | 0.10076   | -0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 60 C, 1.2 V             | 157.636 | 157.636   | -0.000  | 0.67205   | 0.67206   | +0.001  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 0 C, 1.4 V              | 2.89031 | 2.89031   | -0.000  | 0.093923  | 0.093918  | -0.005  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 27 C, 1.4 V             | 21.5909 | 21.5909   | +0.000  | 0.27192   | 0.27194   | +0.006  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 60 C, 1.4 V             | 161.329 | 161.329   | -0.000  | 1.2172    | 1.2171    | -0.006  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 0 C, 1.6 V              | 3.02569 | 3.02569   | +0.000  | 0.73318   | 0.73313   | -0.007  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 27 C, 1.6 V             | 22.4386 | 22.4386   | +0.000  | 1.2248    | 1.2249    | +0.011  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 60 C, 1.6 V             | 166.072 | 166.072   | +0.000  | 2.8496    | 2.8498    | +0.009  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 0 C, 1.8 V              | 3.16469 | 3.16469   | +0.000  | 4.1834    | 4.1835    | +0.002  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 27 C, 1.8 V             | 23.4097 | 23.4097   | -0.000  | 5.3367    | 5.3373    | +0.012  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
| tran_supply      | tt, 60 C, 1.8 V             | 172.535 | 172.535   | +0.000  | 7.9384    | 7.9388    | +0.006  | 8       |
+------------------+-----------------------------+---------+-----------+---------+-----------+-----------+---------+---------+
