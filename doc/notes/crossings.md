# Crossings outside the locked corners

`make crossings` runs the shortest benches of the channel once at crossings of the specification's ranges that no locked corner covers. It is not part of the sign-off run. The figures below are from the schematic, from one run of `make crossings` with the present cells.

| crossing | bench | figures |
|---|---|---|
| ff, 85 C, 1.08 V | headroom | sink 20.8 mV above Vdsat, `in` 259 mV, y idle -296 mV, x idle -61 mV, 3.48 mA |
| ff, 85 C, 1.32 V | headroom | sink 25.3 mV above Vdsat, `in` 270 mV, y idle -325 mV, x idle -30 mV, 3.88 mA |
| ff, 85 C, 1.08 V | zin | 17.4 Ohm |
| ff, 85 C, 1.32 V | zin | 13.5 Ohm |
| ff, 85 C, 1.08 V | stability | 66.7 deg with the sensor, 61.1 deg with 100 pF, 73.4 deg common mode; common mode of y 98 mV below vcm |
| ff, 85 C, 1.32 V | stability | 61.7 deg with the sensor, 62.6 deg with 100 pF, 62.4 deg common mode |
| ss, -20 C, 1.32 V | stability | 59.0 deg with the sensor, 61.5 deg with 100 pF, 57.7 deg common mode |
| ss, -20 C, 1.32 V | block bench bias_op | 7.5 uA a line, vcm 641 mV |

Every crossing keeps the channel working. The fast and hot crossing is held by the project rows `sink_headroom_hot`, which run at every sign-off.

Two points stay open. At ff, 85 C and 1.08 V the common mode of y sits 98 mV below vcm, close to the 100 mV at which the stability bench declares the bias off. The supply currents there (3.5 to 3.9 mA) come from the constant-gm reference, whose lines rise by up to 45% when hot and fast.

Not run: passives at the opposite extreme to the transistors (slow transistors with bcs resistors and capacitors, fast with wcs), because `signoff sim` sets the passive corner from the locked corner and no option of it was found to change it alone.
