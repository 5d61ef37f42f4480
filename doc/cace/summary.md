<!-- CACE's own summary, make datasheet, the run of commit 650f4e2 -->


# CACE Summary for wake_osc

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Frequency            | ngspice              | freq_tt              |           10 Hz |  20.966 Hz |            ​ |          ​ |      1000 Hz |  20.966 Hz |   Pass ✅    |
| Total power          | ngspice              | power_tt             |               ​ |          ​ |            ​ |          ​ |         1 nW |   0.101 nW |   Pass ✅    |
| Frequency            | ngspice              | freq_range           |          0.5 Hz |   1.293 Hz |            ​ |          ​ |     20000 Hz | 310.259 Hz |   Pass ✅    |
| VOL, settled, of VDD | ngspice              | vol                  |               ​ |          ​ |            ​ |          ​ |         10 % |    0.001 % |   Pass ✅    |
| VOH, settled, of VDD | ngspice              | voh                  |            90 % |   97.613 % |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Start-up             | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |    3 periods | 1.038 periods |   Pass ✅    |
| OUT rises per ring period, least | ngspice              | edges_least          |               1 |        1.0 |            ​ |          ​ |            1 |        1.0 |   Pass ✅    |
| OUT rises per ring period, greatest | ngspice              | edges_greatest       |               1 |        1.0 |            ​ |          ​ |            1 |        1.0 |   Pass ✅    |
| Duty (stretch)       | ngspice              | duty                 |            40 % |   11.726 % |            ​ |          ​ |         60 % |   39.644 % |   Pass ✅    |
| Total power          | ngspice              | power_ff_hot         |               ​ |          ​ |            ​ |          ​ |        50 nW |  10.490 nW |   Pass ✅    |
| Frequency            | ngspice              | freq_spread          |             any |  20.688 Hz |          any |  20.986 Hz |          any |  21.367 Hz |   Pass ✅    |
| Frequency            | ngspice              | freq_spread_fs       |             any |   1.274 Hz |          any |   1.296 Hz |          any |   1.326 Hz |   Pass ✅    |
| Frequency            | ngspice              | freq_spread_sf       |             any | 306.695 Hz |          any | 310.626 Hz |          any | 315.015 Hz |   Pass ✅    |
| Frequency            | ngspice              | freq                 |               ​ |          ​ |          any |  21.591 Hz |            ​ |          ​ |   Pass ✅    |
| Total power          | ngspice              | power                |               ​ |          ​ |          any |   0.672 nW |            ​ |          ​ |   Pass ✅    |

