Common-mode margin with a smaller Miller capacitor
==================================================

To lift the closed loop's band-edge ratio from 0.79 (tt, fast mode, schematic), the input pair
was raised to 300 uA a side and the Miller capacitors cut from 0.65 to 0.45 pF. The loop bench at
tt in fast mode then read band_edge_ratio 1.008, but pm_cm_deg fell from 71.9 to 49.5 deg and the
common-mode crossover rose from 60 to 113 MHz, because both loops integrate on the same Miller
capacitors.

Fix
---

Each side's Miller capacitance is split into a direct capacitor to its own output and a
cross-coupled one to the other output. Differential signals see the difference and common-mode
signals the sum, so the differential crossover can rise while the common-mode one stays put.

A second failure followed from the same change. With the pair at 400 uA a side and the first
build's degeneration (7.5 kohm between the error pair's split tails), the output common mode
read -15.1 mV at ff_cold with 0.85 V input common mode in fast mode (schematic), because the
larger tail's output conductance moves the folding nodes' balance with the input common mode. The
degeneration was halved in length and the common-mode share of the Miller capacitance raised to
1.26 pF to hold the crossover, which brought the schematic's spread to -10.1 to +10.6 mV.
