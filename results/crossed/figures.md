| Corner | range.fmax_ghz | range.fmin_ghz | range.min_swing_v | startup.div_ratio | startup.swing_v | startup.start_ns | startup.hold_margin_ns | reenable.reset_ns | reenable.hold_margin_ns | divider.div_ratio | divider.duty_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold_lv | 1.9618 | 1.641 | 0.69174 | 4.0001 | 0.69138 | 13.935 | 5.029 |  |  | 4.0001 | 49.82 |
| ss_rclow_cold | 1.957 | 1.6387 | 0.65579 | 4.0001 | 0.65517 | 20.845 | 6.105 |  |  | 4 | 51.051 |
| ss_hot_lv | 1.9666 | 1.5595 | 0.47905 | 4.0001 | 0.47956 | 38.691 | 7.89 | run failed | run failed | 3.9994 | 50.368 |
| ff_hot_lv | 1.9819 | 1.6529 | 0.63172 | 4 | 0.63161 | 23.074 | 5.902 | run failed | run failed | 4 | 50.428 |
| ss_rclow_hot | 1.9775 | 1.6517 | 0.61114 | 4.0001 | 0.61075 | 26.706 | 6.637 | run failed | run failed | 4 | 50.653 |
| ss_cold_hv | 1.9463 | 1.5477 | 0.59801 | 3.9999 | 0.59839 | 16.749 | 8.346 | 0.2 | 8.058 | 4 | 49.206 |
| ff_rchigh_cold | 1.9507 | 1.5493 | 0.63391 | 3.9998 | 0.63474 | 11.592 | 7.063 | 0.136 | 6.992 | 4.0001 | 49.319 |
| ff_rchigh_hot | 1.9706 | 1.5595 | 0.55447 | 3.9999 | 0.55544 | 23.358 | 7.728 |  |  | 3.9996 | 49.869 |
