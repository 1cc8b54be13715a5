# Divide ratio missed at ss and 85 C when the tank starts late

At ss_cold and 85 C the tank grows with a time constant of 5.7 ns, against 2.6 ns at tt, and reached 90% of its swing 47 to 52 ns after en in the nominal runs. The startup bench measured div_ratio at code 31 from 45 ns, so a late start left the first divider's free-running edges in the count. With the amplitude-detector hold in the netlist, the nominal run at 85 C started at 50.5 ns and read div_ratio_code31 = 3.465, and mismatch sample 15 started at 50.9 ns and read 3.211, so the row startup_mismatch failed. The RC hold's netlist had started at 47.1 ns and read 4.004. The tank is the same in both (equal growth time constants), and only the random sequence of the start-up current moved with the added devices.

Fix: the code-31 window of the startup bench now opens at 65 ns, 60 ns after en, which is the plan's time to full swing. The same two runs then read 3.99997 and 3.99985. The limits of the rows are unchanged, and a tank that misses the 60 ns budget still fails the ratio.
