# Mismatch record

The ladder is built from 12 identical gmcells, and its low sensitivity holds
only as long as those cells match. CI samples mismatch at the typical corner
only, for the trimmed gain at 1 MHz and for the supply rejection. The figures
below extend that to the slow-hot and fast-cold corners and add the output
offset and the distortion under mismatch. They are made by `make mismatch`
outside CI and are recorded here for the datasheet.

## Setup

Every run simulates the whole filter with the gmcell in every position as the
extracted cell. signoff/alrif.toml gives it its layout (build/gds/gmcell.gds)
and the extracted netlist build/extracted/gmcell_merged.spice, which
`make extracted` writes with the parallel fingers merged. That netlist must
exist before the runs. The level shifters, bias, capacitor banks and buffer stay
schematic, so signoff labels every figure "on the schematic".

Mismatch comes from the kit's mismatch libraries (mos, res, cap and hbt). The
samples have fixed seeds 1 to N, so the same draw is repeated at each corner.

The configuration is benches/mismatch.toml. It includes signoff/alrif.toml and
adds the offset bench and the record's rows. It is kept out of signoff/, so CI
never runs it.

| Bench | What it measures |
|---|---|
| ac_trim | Trim search at 27 C and 3.3 V for each sample, then the AC response at the corner, `gain_1mhz_db` |
| offset | Input at vcm with no signal, operating point as in the psrr bench, `offset_mv` = v(outp) - v(outn), and `offset_input_mv` = offset over the DC gain from a `tf` run |
| thd | 300 mVpp differential at 200 kHz, 32 us transient, THD of harmonics 2 to 9 over the last 4 periods |

## Results

The runs were made on 2026-12-25, the offset and THD runs on commit f206c6c and
the gain runs on commit 77154c8 (`git rev-parse --short HEAD`). The gain runs
were made again after the trim search was mended to simulate the corner at its
own temperature (doc/design_notes.md, Trim search temperature); the first gain
runs, on commit f3fc8a4, had run the corner at 27 C. The cells and extracted
netlist that the offset and THD runs read are the same in both commits.

| Figure | Corner | Samples | Mean | Sigma | Worst sample | Limit | Status |
|---|---|---|---|---|---|---|---|
| Trimmed gain at 1 MHz | ss_hot | 30 | -0.098 dB | 0.016 dB | -0.128 dB | sigma at most 0.3 dB | met |
| Trimmed gain at 1 MHz | ff_cold | 30 | -0.082 dB | 0.019 dB | -0.118 dB | sigma at most 0.3 dB | met |
| Differential output offset | tt | 30 | 0.08 mV | 7.8 mV | -19.1 mV | none | reported |
| Input-referred offset | tt | 30 | 0.08 mV | 7.8 mV | -19.3 mV | none | reported |
| THD at 200 kHz, 300 mVpp | tt | 10 | -65.5 dBc | 0.52 dBc | -64.7 dBc | at most -38 dBc in every sample | met |

Sigma is taken over the samples with the n - 1 divisor, as signoff computes it.
The limits for gain sigma and THD are the specification's. The specification sets
no offset limit, so the offset rows are stretch rows and gate nothing.

| Figure | Corner | Without mismatch |
|---|---|---|
| Trimmed gain at 1 MHz | ss_hot | -0.094 dB (code 1) |
| Trimmed gain at 1 MHz | ff_cold | -0.077 dB (code 6) |
| Differential output offset | tt | below 1e-6 mV |
| THD at 200 kHz | tt | -65.9 dBc |

## Notes

- The gain spread includes the trim. At ss_hot 29 samples chose code 1 and one
  (seed 25) chose code 0, which puts its trimmed corner at 2.07 MHz. At ff_cold
  every sample chose code 6. The sigma stays below a tenth of the limit at both
  corners.
- The offset of the filter without mismatch is zero, as the circuit is
  symmetric. With mismatch its sigma is 7.8 mV at the output. The DC gain is 0.99,
  so the input-referred figure is nearly the same.
- Without mismatch the second harmonic is below -119 dBc and THD is the third
  harmonic alone. Mismatch brings the second harmonic back at -75 to -95 dBc,
  which is still below the third (about -65 dBc), so THD moves by about 1 dB
  only.

## Commands

`make mismatch` runs one signoff command at a time on 2 cores
(`MISMATCH_CORES`); the gain runs were made with `MISMATCH_CORES=4`. Each
run keeps its folder, printout and CPU time under
build/mismatch, as BENCH.CORNER, BENCH.CORNER.txt and BENCH.CORNER.time.

| Run | Command | CPU time | Wall time |
|---|---|---|---|
| offset at tt | `signoff sim benches/mismatch.toml offset --corner tt -j 2 --out build/mismatch/offset.tt` | 4.2 min | 2.1 min |
| gain at ss_hot | `signoff sim benches/mismatch.toml ac_trim --corner ss_hot -j 4 --out build/mismatch/ac_trim.ss_hot` | 14.1 min | 4.7 min |
| gain at ff_cold | `signoff sim benches/mismatch.toml ac_trim --corner ff_cold -j 4 --out build/mismatch/ac_trim.ff_cold` | 15.2 min | 6.5 min |
| THD at tt | `signoff sim benches/mismatch.toml thd --corner tt -j 2 --out build/mismatch/thd.tt` | 9.0 min | 4.9 min |

The whole record takes about 40 CPU-minutes, or about 21 minutes on 2 cores,
with the whole-filter decks solved by KLU.

`--corner` moves every row of a bench to the named corner, not only the
record's rows. The ac_trim runs therefore also run the bench without mismatch
and at its common-mode and cscale points at that corner, and the locked row
gain_sigma_1mhz shares the 30 samples. The project row fc_trim_boundary_code
belongs to ss_hot alone, and at ff_cold it reads code 6 against its bound of
code 1, so signoff exits with 1 there. That miss is not a figure of this record.
The target sets its exit status from the record's own rows and prints signoff's
status as a note.
