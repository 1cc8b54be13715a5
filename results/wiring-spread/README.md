# Range ends with the tank wiring scaled

`make wiring-spread`: the extracted core (make pex) with every wiring capacitance on tankp and tankn scaled by 0.85 and by 1.30 (scripts/scale_wiring.py), the ends of the spread between Magic's low and high extraction styles, and the range bench (codes 0 and 31 held) at ss, -40 C and ff, 85 C, each at 1.62 and 1.98 V. Each folder holds the command, signoff's output, its table and values, and the post logs. The figures below were read from the four values.csv files; the row names in the tables are the project rows of the macro's configuration, which these runs judge at points other than their own.

| Wiring | code 0, ss, -40 C, 1.62 / 1.98 V (range_top, at least 1.94 GHz) | code 31, ff, 85 C, 1.62 / 1.98 V (range_bottom, at most 1.66 GHz) | lowest swing, ss / ff |
|---|---|---|---|
| x0.85 | 1.9536 / 1.9539 GHz | 1.6577 / 1.6572 GHz | 0.555 / 0.635 V |
| x1.30 | 1.9431 / 1.9434 GHz | 1.6501 / 1.6496 GHz | 0.551 / 0.629 V |

These are the runs of commit 8a17bbc, with the modulation pair biased on its accumulation edge and the accumulation capacitors' fingers trimmed from 4.555 to 4.545 um for it (doc/notes/kmod-gain-low.md, attempt 4). Both range rows hold at both ends of the spread, with 3.1 MHz left on range_top (x1.30) and 2.3 MHz on range_bottom (x0.85). The same run before the last trim but one (4.58 um fingers) missed range_top at x1.30 with 1.9386 GHz (doc/notes/wiring-spread-trim.md).

These runs were made on the trimmed core with the varactors biased from x, before the bank's off drivers became low-threshold pfets (doc/notes/off-driver-threshold.md); the drivers reach the tank only through the units' 100 kohm bias resistors, and the runs were not repeated after that change.
