# Crossings

Run: `make crossings` on commit 43da01f, schematics, one ngspice process a run. Each block's shortest bench at the crossings of the supply, temperature and passive ranges that the three corners do not reach.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| slow_cold_3v0 | ss | 3.0 V | 0 C | wcs, wcs |

| bench | figure | value | bar | verdict |
|---|---|---|---|---|
| ota_ac | dm_deg | 89.49 | at least 55 | met |
| ota_ac | cm_deg | 63.81 | at least 55 | met |
| ota_servo_ac | dm_deg | 62.32 | at least 55 | met |
| ota_servo_ac | cm_deg | 85.05 | at least 55 | met |
| ota_servo_ac | gain_db | 152.2 | at least 80 | met |
| chopper_ron | ron_max_kohm | 9.768 | at most 15 | met |
| chopper_settle | settle_p_ns | 267.1 | none | recorded |
| chopper_settle | settle_n_ns | 143.1 | none | recorded |
| trimdac_codes | lsb_na | 31.56 | 15 to 52 | met |
| clkgen_tran | gap_rise_ns | 19.6 | 10 to 40 | met |
| clkgen_tran | gap_fall_ns | 19.4 | 10 to 40 | met |
| lpf_ac | corner_hz | 341.6 | none | recorded |
| pres_r | corner_hz | 0.01228 | at most 400 | met |
| bias_dc | ibm_ua | 0.9997 | none | recorded |
| bias_dc | vcm_error_mv | -0.003562 | none | recorded |

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| fast_hot_3v0 | ff | 3.0 V | 70 C | bcs, bcs |

| bench | figure | value | bar | verdict |
|---|---|---|---|---|
| ota_ac | dm_deg | 89.53 | at least 55 | met |
| ota_ac | cm_deg | 60.42 | at least 55 | met |
| ota_servo_ac | dm_deg | 65.84 | at least 55 | met |
| ota_servo_ac | cm_deg | 79.6 | at least 55 | met |
| ota_servo_ac | gain_db | 119.4 | at least 80 | met |
| chopper_ron | ron_max_kohm | 6.955 | at most 15 | met |
| chopper_settle | settle_p_ns | 216.7 | none | recorded |
| chopper_settle | settle_n_ns | 149.1 | none | recorded |
| trimdac_codes | lsb_na | 22.31 | 15 to 52 | met |
| clkgen_tran | gap_rise_ns | 17.3 | 10 to 40 | met |
| clkgen_tran | gap_fall_ns | 17.6 | 10 to 40 | met |
| lpf_ac | corner_hz | 816.7 | none | recorded |
| pres_r | corner_hz | 112.4 | at most 400 | met |
| bias_dc | ibm_ua | 1 | none | recorded |
| bias_dc | vcm_error_mv | -0.00356 | none | recorded |

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| fast_hot_3v6 | ff | 3.6 V | 70 C | bcs, bcs |

| bench | figure | value | bar | verdict |
|---|---|---|---|---|
| ota_ac | dm_deg | 89.54 | at least 55 | met |
| ota_ac | cm_deg | 60.53 | at least 55 | met |
| ota_servo_ac | dm_deg | 66.35 | at least 55 | met |
| ota_servo_ac | cm_deg | 79.58 | at least 55 | met |
| ota_servo_ac | gain_db | 133.5 | at least 80 | met |
| chopper_ron | ron_max_kohm | 5.068 | at most 15 | met |
| chopper_settle | settle_p_ns | 195.6 | none | recorded |
| chopper_settle | settle_n_ns | 134.8 | none | recorded |
| trimdac_codes | lsb_na | 22.67 | 15 to 52 | met |
| clkgen_tran | gap_rise_ns | 21.1 | 10 to 40 | met |
| clkgen_tran | gap_fall_ns | 21.6 | 10 to 40 | met |
| lpf_ac | corner_hz | 816.7 | none | recorded |
| pres_r | corner_hz | 112.4 | at most 400 | met |
| bias_dc | ibm_ua | 1 | none | recorded |
| bias_dc | vcm_error_mv | -0.005125 | none | recorded |

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_passives_bcs | ss | 3.0 V | 0 C | bcs, bcs |

| bench | figure | value | bar | verdict |
|---|---|---|---|---|
| ota_ac | dm_deg | 89.46 | at least 55 | met |
| ota_ac | cm_deg | 60.37 | at least 55 | met |
| ota_servo_ac | dm_deg | 62.02 | at least 55 | met |
| ota_servo_ac | cm_deg | 81.32 | at least 55 | met |
| ota_servo_ac | gain_db | 151.8 | at least 80 | met |
| chopper_ron | ron_max_kohm | 9.768 | at most 15 | met |
| chopper_settle | settle_p_ns | 267.1 | none | recorded |
| chopper_settle | settle_n_ns | 143.1 | none | recorded |
| trimdac_codes | lsb_na | 25.99 | 15 to 52 | met |
| clkgen_tran | gap_rise_ns | 17 | 10 to 40 | met |
| clkgen_tran | gap_fall_ns | 16.9 | 10 to 40 | met |
| lpf_ac | corner_hz | 695 | none | recorded |
| pres_r | corner_hz | 0.01228 | at most 400 | met |
| bias_dc | ibm_ua | 0.9997 | none | recorded |
| bias_dc | vcm_error_mv | -0.00356 | none | recorded |

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ff_passives_wcs | ff | 3.6 V | 70 C | wcs, wcs |

| bench | figure | value | bar | verdict |
|---|---|---|---|---|
| ota_ac | dm_deg | 89.56 | at least 55 | met |
| ota_ac | cm_deg | 64.01 | at least 55 | met |
| ota_servo_ac | dm_deg | 66.65 | at least 55 | met |
| ota_servo_ac | cm_deg | 83.77 | at least 55 | met |
| ota_servo_ac | gain_db | 134.7 | at least 80 | met |
| chopper_ron | ron_max_kohm | 5.068 | at most 15 | met |
| chopper_settle | settle_p_ns | 195.6 | none | recorded |
| chopper_settle | settle_n_ns | 134.8 | none | recorded |
| trimdac_codes | lsb_na | 27.43 | 15 to 52 | met |
| clkgen_tran | gap_rise_ns | 24.1 | 10 to 40 | met |
| clkgen_tran | gap_fall_ns | 24.5 | 10 to 40 | met |
| lpf_ac | corner_hz | 401.4 | none | recorded |
| pres_r | corner_hz | 112.4 | at most 400 | met |
| bias_dc | ibm_ua | 1 | none | recorded |
| bias_dc | vcm_error_mv | -0.005127 | none | recorded |

Misses and runs that failed: 0.
