# Crossings of the operating ranges

The corners in signoff/ move process, supply and temperature together. The specification's ranges
also allow their crossings, so each block's shortest bench was run once, outside CI, at four more
corners that crossings/crossings.toml defines and `make crossings` runs.

| corner | transistors | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_hv | slow | 3.6 V | -20 C | slow (wcs) |
| ff_hot_lv | fast | 3.0 V | 85 C | fast (bcs) |
| ss_hot_bcs | slow | 3.0 V | 85 C | fast (bcs) |
| ff_hot_wcs | fast | 3.6 V | 85 C | slow (wcs) |

## Runs

The stage and comparator figures come from
`signoff sim crossings/crossings.toml stage comparator -j5`, with the OTA and the capacitor array
extracted (capacitance only) and every other block on its schematic, at the version that merged
the decode's decision flag and the OTA's CMFB reset change, before the OTA's CMFB port split and
the array's ground pin.

## Stage

| corner | rate | residue error | output CM error | wrong-way swing | time constant | power | vds_max |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 40 MS/s | 1.31 mV | 2.0 mV | 0.33 V | 1.21 ns | 3.10 mW | 3.97 V |
| ss_cold_hv | 10 MS/s | 1.16 mV | 2.5 mV | 0.47 V | 2.83 ns | 0.86 mW | 4.01 V |
| ff_hot_lv | 40 MS/s | 2.29 mV | 4.4 mV | 0.30 V | 1.29 ns | 2.55 mW | 3.37 V |
| ff_hot_lv | 10 MS/s | 1.49 mV | 2.7 mV | 0.37 V | 3.12 ns | 0.73 mW | 3.30 V |
| ss_hot_bcs | 40 MS/s | 2.01 mV | 5.1 mV | 0.31 V | 1.40 ns | 2.39 mW | 3.32 V |
| ss_hot_bcs | 10 MS/s | 1.08 mV | 1.9 mV | 0.37 V | 3.46 ns | 0.69 mW | 3.37 V |
| ff_hot_wcs | 40 MS/s | 1.48 mV | 3.0 mV | 0.30 V | 1.44 ns | 3.38 mW | 3.98 V |
| ff_hot_wcs | 10 MS/s | 0.78 mV | 2.5 mV | 0.40 V | 3.21 ns | 0.94 mW | 3.94 V |

The residue error (at most 3.906 mV), both decisions at both thresholds and the held code were met
at every crossing and rate. The power rows are judged at tt only, and the higher figures at
3.6 V are listed for information. The wrong-way swing misses its 0.1 V design target here as it
does at the signoff corners.

## Comparators

Without mismatch, the threshold errors were 5.9 to 7.8 mV (upper) and -5.9 to -7.8 mV (lower),
against +-60 mV, at both rates. The decision at 1 mV overdrive took 0.52 to 0.65 ns, except at
ss_hot_bcs, where it took 0.79 ns (40 MS/s) and 0.78 ns (10 MS/s) against the 0.6 ns design
target. The taps were back within 0.62 mV of their DC level at every decision.

## OTA loop and noise

After the loop benches were made to run on the extracted cores and the OTA's CMFB node was split
into its two pins, ota_ac and noise were run again at the crossings, extracted, with
`signoff sim crossings/crossings.toml ota_ac noise -j1`. That run replaced a first one on the
schematic, which had stopped at the same point at ss_cold_hv.

| corner | rate | gain | pm_diff | pm_cmfb | CM loop gain | noise (estimate) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 40 MS/s | not measured | not measured | not measured | not measured | 112.4 uV |
| ss_cold_hv | 10 MS/s | 73.0 dB | 78.1 deg | 89.5 deg | 21.1 dB | 108.5 uV |
| ff_hot_lv | 40 MS/s | 61.1 dB | 75.1 deg | 92.4 deg | 18.7 dB | 147.2 uV |
| ff_hot_lv | 10 MS/s | 67.7 dB | 78.5 deg | 91.6 deg | 19.7 dB | 141.3 uV |
| ss_hot_bcs | 40 MS/s | 64.5 dB | 75.4 deg | 92.9 deg | 18.5 dB | 149.6 uV |
| ss_hot_bcs | 10 MS/s | 70.8 dB | 78.9 deg | 91.5 deg | 19.9 dB | 142.5 uV |
| ff_hot_wcs | 40 MS/s | 60.2 dB | 76.2 deg | 91.2 deg | 20.0 dB | 133.3 uV |
| ff_hot_wcs | 10 MS/s | 65.9 dB | 79.4 deg | 90.7 deg | 21.0 dB | not measured |

Two runs stopped with "operating point does not hold the 1 Gohm DC paths": ota_ac at ss_cold_hv
and 40 MS/s, and noise at ff_hot_wcs and 10 MS/s. In the ota_ac case both outputs sat about 0.17 V
below vcmo while the CMFB node stayed at vcmfb_ref (0.848 V), so the bench's CMFB DC path was not
satisfied. The stage at ss_cold_hv held its output common mode within 2.0 mV of vcmo, which points
at the loop bench's DC solution rather than at the circuit, but the cause was not found. Both are
listed in signoff/pending as crossing_loop_benches. The gain at ff_hot_wcs and 40 MS/s, 60.2 dB,
is the smallest margin to the 60 dB row found anywhere, and the CM loop gain misses its 30 dB
design target at every crossing, as it does at the signoff corners.
