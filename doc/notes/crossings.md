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
| largest \|Zin\| to 30 MHz (Ohm) | 19.2 | 16.6 | 19.1 | 18.4 | 18.2 |
| regulation loop margin, SiPM source (deg) | 68.2 | 59.1 | 62.2 | 68.0 | 60.2 |
| regulation loop margin, 100 pF source (deg) | 54.3 | 61.1 | 65.0 | 59.4 | 59.9 |
| mirror input loop margin (deg) | 56.8 | 61.8 | 67.1 | 61.3 | 60.8 |
| common-mode loops' margin, worst (deg) | 64.4 | 61.4 | 68.0 | 69.2 | 65.1 |
| common-mode loops' DC gain, least | 62 | 69 | 21 | 28 | 73 |
| common-mode error, largest (mV) | 16.1 | 25.2 | 40.4 | 39.7 | 19.6 |
| chosen code, peaking time (ns) | 4, 19.8 | 2, 19.8 | 2, 20.4 | 4, 19.7 | 2, 20.0 |
| full scale at the chosen code (mV) | 350 | 411 | 371 | 301.4 | 428 |
| output 100 ns after the event, chosen code (%) | -1.5 | 1.5 | 2.1 | 2.2 | 0.5 |
| trim span down, up (%) | 36.1, 46.7 | 43.6, 42.5 | 42.9, 40.2 | 37.0, 42.4 | 41.6, 43.9 |
| input sink above Vdsat (mV) | 212 | 134 | 26.6 | 20.8 | 217 |
| least idle Vds above Vdsat, shaper and mirror (mV) | 24.8 | 54.1 | 41.7 | 34.5 | 41.8 |
| supply current (uA) | 2425 | 2573 | 3696 | 4159 | 2268 |
| vcm (mV, bias block alone) | 562 | 687 | 687 | 562 | 687 |

Every crossing keeps the channel working and meets the specification's rows and the project's bounds. The mirror's input loop, which kept 54.6 deg at ss_cold_bcs with a 40 uA follower sink, keeps 56.8 deg there with 30 uA. The regulation loop with a plain 100 pF source keeps 54.3 deg at ss_cold_bcs; that figure is printed and holds no row. The full scale at ff_hot_low is 1.4 mV above its bound.
