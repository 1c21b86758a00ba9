# Linearity records on the extracted cells

The transistors' two-tone and compression runs at tt on the extracted cells (benches/linearity.toml) both ended at their bench time-outs of 45 and 60 minutes with no figure (2026-12-25). The two-tone run had finished one of its three levels, the compression run four of its fourteen.

## Cause

The time-outs were set for the schematic, where a corner took 22 to 39 minutes. On the extracted cells one two-tone level of 300 ns takes 35 to 50 minutes on a loaded machine, because every time step evaluates about 540 PSP devices.

## Fix

The time-outs are 150 minutes for the two-tone bench and 180 for the compression bench. These benches are make targets outside CI. The two-tone run at tt then finished in 2 h 23 min (IIP3 -6.28 dBm). The compression record was taken on the schematic at tt (P1dB -15.28 dBm), and an extracted compression run, about 14 levels of 14 minutes, was not made.
