# Crossed corners

A small table for the datasheet test.

| figure | row | limit | rgc netlist | sf_cold | fs_hot |
|---|---|---|---|---|---|
| ac.tz_dbohm | transimpedance | at least 66 | extracted | 71.2 met | 65.1 missed |
| noise.irn_na | noise | at most 200 | extracted | 150.0 met | 190.0 met |
| ac.rin_ohm | input_resistance | at most 60 (stretch) | extracted | 40.7 reported | 66.9 reported |
| calibration.code |  |  | extracted | 31.01 reported | 32.01 reported |
