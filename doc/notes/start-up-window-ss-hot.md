# Divide ratio missed at ss, 1.62 V and 85 C when the tank starts late

At ss_cold and 85 C the tank grows with a time constant of 5.7 ns, against 2.6 ns at tt, and reaches 90% of its swing 47 to 52 ns after en in the nominal runs. The startup bench measures div_ratio at code 31 from 45 ns, so when the tank starts after that, the count still holds the first divider's free-running edges. With the amplitude-detector hold in the netlist the nominal run started at 52.4 ns and read div_ratio_code31 = 3.113 (results/reset-hold/ss-85C). The RC hold's netlist started at 47.1 ns and read 4.004. The difference is the random sequence of the start-up current, not the tank, whose growth time constant is the same in both.

This point is no locked corner, so no row of `signoff run` sees it. The 40 mismatch runs at ss_cold started by 48.6 ns and read 3.9995 to 4.012 (row startup_mismatch met). It is not fixed here: a later code-31 window (about 60 to 78 ns) in benches/startup.sp would measure the settled tank at every corner.
