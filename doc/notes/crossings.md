# Crossings outside the locked corners

`make crossings` runs the channel's shortest benches (zin, stability, headroom, trim) and the bias block's operating point once at each crossing corner of `benches/blocks/blocks.toml`, with the front end extracted as in the sign-off. It is not part of the sign-off run. The slow, hot corner with best-case passives (ss_hot_bcs) is a corner of `signoff/obelune.toml` itself, and the fast, hot, low-supply crossing (ff_hot_low) is held by rows with `at` on ff_cold, so both run at every sign-off.

| crossing | process, supply, temperature, passives |
|---|---|
| ss_cold_bcs | ss, 1.08 V, -20 C, bcs |
| ff_cold_wcs | ff, 1.32 V, -20 C, wcs |
| ff_hot_wcs | ff, 1.32 V, 85 C, wcs |
| ff_hot_low | ff, 1.08 V, 85 C, bcs |
| ss_cold_high | ss, 1.32 V, -20 C, wcs |

The figures below are from one run of `make crossings` on the present cells (obl_rcg, obl_regamp and obl_mirror extracted, the other blocks as schematic).

| figure | ss_cold_bcs | ff_cold_wcs | ff_hot_wcs | ff_hot_low | ss_cold_high |
|---|---|---|---|---|---|
| largest \|Zin\| to 30 MHz (Ohm) | 18.5 | 16.2 | 18.4 | 17.7 | 17.7 |
| regulation loop margin, SiPM source (deg) | 68.0 | 59.0 | 61.8 | 67.6 | 60.1 |
| regulation loop margin, 100 pF source (deg) | 53.3 | 59.8 | 63.9 | 58.6 | 58.5 |
| mirror input loop margin (deg) | 54.6 | 60.9 | 68.1 | 61.1 | 58.8 |
| common-mode loops' margin, worst (deg) | 60.2 | 59.4 | 65.1 | 67.4 | 59.8 |
| common-mode loops' DC gain, least | 7.9 | 10.4 | 8.4 | 5.4 | 10.0 |
| common-mode error, largest (mV) | 27.9 | 34.3 | 30.6 | 48.5 | 21.9 |
| chosen code, peaking time (ns) | 4, 20.3 | 2, 20.3 | 2, 20.8 | 4, 20.2 | 2, 20.4 |
| full scale at the chosen code (mV) | 351 | 411 | 367 | 300.5 | 431 |
| output 100 ns after the event, chosen code (%) | -1.4 | 0.7 | 2.0 | 2.6 | -0.1 |
| trim span down, up (%) | 37.1, 47.2 | 45.5, 39.9 | 43.7, 38.8 | 38.6, 41.6 | 43.2, 41.2 |
| input sink above Vdsat (mV) | 212 | 134 | 26.6 | 20.8 | 217 |
| least idle Vds above Vdsat, shaper and mirror (mV) | 24.6 | 42.3 | 41.5 | 34.2 | 41.6 |
| supply current (uA) | 2368 | 2412 | 3533 | 4056 | 2160 |
| vcm (mV, bias block alone) | 575 | 484 | 553 | 575 | 567 |

Every crossing keeps the channel working and meets the specification's rows. Two figures break the project's bounds there. The mirror's input loop has 54.6 deg of margin at ss_cold_bcs, against the 55 deg of the row `mirror_phase_margin`, and the common-mode loops' DC gain is below 10 at four of the five crossings, as at the locked corners. Both are listed in `signoff/pending`. The regulation loop with a plain 100 pF source keeps 53.3 deg at ss_cold_bcs; that figure is printed and holds no row.
