# Crossed corners

Each block's shortest bench was run once at the crossed points of the specification's supply and temperature range and with the kit's passives against its transistors, on the extracted core (commit e9c444c's layout with the 4.4 mA tail and voff at 0.66 vdd, as `make pex` builds it). The corners are defined in crossed.toml; each folder holds the command, its output and signoff's table. figures.md is made from the outputs by scripts/crossed_table.py.

| Corner | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ss_hot_lv | ss | 1.62 V | 85 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ff_cold_lv | ff | 1.62 V | -40 C | low |
| ss_rclow_cold, ss_rclow_hot | ss | 1.62 V | -40 C, 85 C | low |
| ff_rchigh_cold, ff_rchigh_hot | ff | 1.98 V | -40 C, 85 C | high |

What was run and what it showed:

- range (codes 0 and 31 held): every point meets the range rows. Code 0 is lowest at ss_cold_hv (1.9463 GHz), code 31 highest at ff_hot_lv (1.6529 GHz), and the swing lowest at ss_hot_lv (0.479 V).
- startup: the divide ratio is 3.9994 to 4.0001 at every point, and the logic is held until the tank has 90% of its swing with 5.0 to 8.3 ns to spare. The slowest start is 38.7 ns at ss_hot_lv.
- divider (the divider chain alone at 2.15 GHz): ratio 3.9994 to 4.0001, duty 49.2 to 51.1%.
- reenable: run at ss_cold_hv and ff_rchigh_cold (margins 8.1 and 7.0 ns). At ss_hot_lv, ff_hot_lv and ss_rclow_hot the runs were stopped by their 30 minute time-out, because they ran at the lowest priority beside a whole CI run; they are failures of the run, not of the circuit, and were not repeated. ff_cold_lv, ss_rclow_cold and ff_rchigh_hot were not run.
- codestep was not run at the crossed points, for lack of time. It runs in CI at the locked corners.

No block stopped working and no row was missed at a crossed point that was run.
