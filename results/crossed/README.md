# Crossed corners

Each block's shortest bench was run once at the crossed points of the specification's supply and temperature range and with the kit's passives against its transistors, on the extracted core as `make pex` builds it from commit 8a17bbc's layout (the modulation pair biased on its accumulation edge, accumulation fingers of 4.545 um, low-threshold off drivers, coupling capacitors under 2% of both nets grounded), with the benches of that commit (KLU, the seeded start-up current for the first 100 ns and again when reenable raises en, held codes driven straight onto the bank), by `make crossed`, which runs the four groups of a bench at once. The corners are defined in crossed.toml; each folder holds the command, its output, signoff's table and the post logs. figures.md is made from the outputs by scripts/crossed_table.py.

| Corner | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ss_hot_lv | ss | 1.62 V | 85 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ff_cold_lv | ff | 1.62 V | -40 C | low |
| ss_rclow_cold, ss_rclow_hot | ss | 1.62 V | -40 C, 85 C | low |
| ff_rchigh_cold, ff_rchigh_hot | ff | 1.98 V | -40 C, 85 C | high |

What was run and what it showed:

- range (codes 0 and 31 held): every point meets the range rows. Code 0 is lowest at ss_cold_hv (1.9504 GHz), code 31 highest at ff_hot_lv (1.6551 GHz), and the swing lowest at ss_hot_lv (0.480 V).
- startup: the divide ratio is 3.9999 to 4.0002 at every point, and the logic is held until the tank has 90% of its swing with 5.35 to 8.17 ns to spare. The slowest start is 39.2 ns at ss_hot_lv.
- reenable (en low for 25 ns once the tank runs): the logic is held again with 5.37 to 7.98 ns to spare at all eight points.
- divider (the divider chain alone at 2.15 GHz): ratio 3.9994 to 4.0001, duty 49.2 to 51.1%.
- codestep (31 to 0 and back): the carrier 100 ns after every bank bit changes is within 0.042 to 0.266 MHz of its value 370 ns after, against the 1 MHz of code_settle; the most at ss_hot_lv.

No block stopped working and no row was missed at any crossed point. These records replace those of commits 2042505 and 3021e38 (the pair at the foot of its edge, fingers of 4.555 um), which showed the same, with code 0 lowest at 1.9500 GHz and code 31 highest at 1.6552 GHz.
