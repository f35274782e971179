# Trim table (tt, short form)

Written by `twnotch trim-table --corner tt` (src/twnotch/trim.py). Every 1 MHz channel 2400-2483 MHz: the fine-segment code (5 bits), coarse-segment code (4 bits; both arrays on the dummy tank, docs/sca.md) and tail DAC code chosen by the trim search for that channel, the rejection at its image (f_RF - 220 MHz) and the voltage gain.

**84 of 84 channels reach 35 dB** (min 35.4 dB, median 41.3 dB). Reachable notch zeros 2091-2409 MHz (margin beyond the image band 89 MHz); largest gap between measured zeros in the image band +/- 10 MHz 1.04 MHz (139 zeros), against the 1.4 MHz that >= 35 dB needs (a zero within ~0.7 MHz of every image, docs/sca.md).

| f_RF MHz | fine code | coarse code | tail code | rejection dB | gain dB |
|---|---|---|---|---|---|
| 2400 | 27 | 8 | 38 | 35.4 | 20.7 |
| 2401 | 1 | 9 | 37 | 41.4 | 20.7 |
| 2402 | 0 | 9 | 37 | 45.2 | 20.7 |
| 2403 | 24 | 8 | 37 | 46.7 | 20.7 |
| 2404 | 23 | 8 | 37 | 59.1 | 20.7 |
| 2405 | 22 | 8 | 37 | 47.2 | 20.7 |
| 2406 | 21 | 8 | 37 | 40.9 | 20.7 |
| 2407 | 20 | 8 | 37 | 37.1 | 20.7 |
| 2408 | 18 | 8 | 36 | 39.6 | 20.6 |
| 2409 | 17 | 8 | 36 | 44.4 | 20.6 |
| 2410 | 16 | 8 | 36 | 56.0 | 20.6 |
| 2411 | 15 | 8 | 36 | 49.2 | 20.6 |
| 2412 | 14 | 8 | 36 | 42.3 | 20.6 |
| 2413 | 13 | 8 | 36 | 38.3 | 20.6 |
| 2414 | 12 | 8 | 35 | 37.7 | 20.6 |
| 2415 | 10 | 8 | 35 | 41.0 | 20.6 |
| 2416 | 9 | 8 | 35 | 45.5 | 20.6 |
| 2417 | 8 | 8 | 35 | 48.3 | 20.6 |
| 2418 | 7 | 8 | 35 | 43.4 | 20.6 |
| 2419 | 6 | 8 | 35 | 39.5 | 20.6 |
| 2420 | 5 | 8 | 34 | 39.4 | 20.6 |
| 2421 | 4 | 8 | 34 | 39.5 | 20.5 |
| 2422 | 2 | 8 | 34 | 40.3 | 20.5 |
| 2423 | 28 | 7 | 34 | 43.2 | 20.5 |
| 2424 | 27 | 7 | 34 | 45.1 | 20.5 |
| 2425 | 26 | 7 | 34 | 43.7 | 20.5 |
| 2426 | 25 | 7 | 34 | 40.2 | 20.5 |
| 2427 | 24 | 7 | 33 | 39.6 | 20.5 |
| 2428 | 23 | 7 | 33 | 41.7 | 20.5 |
| 2429 | 22 | 7 | 33 | 41.3 | 20.5 |
| 2430 | 21 | 7 | 33 | 39.5 | 20.5 |
| 2431 | 19 | 7 | 33 | 39.6 | 20.5 |
| 2432 | 18 | 7 | 33 | 39.1 | 20.5 |
| 2433 | 17 | 7 | 32 | 39.3 | 20.4 |
| 2434 | 16 | 7 | 32 | 43.2 | 20.4 |
| 2435 | 15 | 7 | 32 | 49.5 | 20.4 |
| 2436 | 14 | 7 | 32 | 50.9 | 20.4 |
| 2437 | 13 | 7 | 32 | 44.1 | 20.4 |
| 2438 | 12 | 7 | 32 | 39.6 | 20.4 |
| 2439 | 11 | 7 | 32 | 36.9 | 20.4 |
| 2440 | 9 | 7 | 31 | 38.1 | 20.4 |
| 2441 | 8 | 7 | 31 | 41.5 | 20.4 |
| 2442 | 7 | 7 | 31 | 43.9 | 20.4 |
| 2443 | 6 | 7 | 31 | 46.0 | 20.4 |
| 2444 | 5 | 7 | 31 | 43.1 | 20.3 |
| 2445 | 4 | 7 | 31 | 39.7 | 20.3 |
| 2446 | 3 | 7 | 30 | 39.8 | 20.3 |
| 2447 | 2 | 7 | 30 | 42.1 | 20.3 |
| 2448 | 26 | 6 | 30 | 44.9 | 20.3 |
| 2449 | 25 | 6 | 30 | 54.3 | 20.3 |
| 2450 | 24 | 6 | 30 | 51.4 | 20.3 |
| 2451 | 23 | 6 | 30 | 43.8 | 20.3 |
| 2452 | 22 | 6 | 30 | 39.5 | 20.3 |
| 2453 | 21 | 6 | 29 | 38.4 | 20.3 |
| 2454 | 20 | 6 | 29 | 39.8 | 20.3 |
| 2455 | 19 | 6 | 29 | 40.8 | 20.2 |
| 2456 | 18 | 6 | 29 | 39.6 | 20.2 |
| 2457 | 16 | 6 | 29 | 39.1 | 20.2 |
| 2458 | 15 | 6 | 29 | 37.5 | 20.2 |
| 2459 | 14 | 6 | 28 | 37.0 | 20.2 |
| 2460 | 13 | 6 | 28 | 39.7 | 20.2 |
| 2461 | 12 | 6 | 28 | 43.9 | 20.2 |
| 2462 | 11 | 6 | 28 | 49.0 | 20.2 |
| 2463 | 10 | 6 | 28 | 50.3 | 20.2 |
| 2464 | 9 | 6 | 28 | 44.0 | 20.2 |
| 2465 | 8 | 6 | 28 | 39.9 | 20.2 |
| 2466 | 7 | 6 | 27 | 38.8 | 20.1 |
| 2467 | 6 | 6 | 27 | 41.4 | 20.1 |
| 2468 | 5 | 6 | 27 | 44.0 | 20.1 |
| 2469 | 4 | 6 | 27 | 43.7 | 20.1 |
| 2470 | 3 | 6 | 27 | 42.0 | 20.1 |
| 2471 | 28 | 5 | 27 | 39.4 | 20.1 |
| 2472 | 27 | 5 | 27 | 37.6 | 20.1 |
| 2473 | 0 | 6 | 26 | 36.0 | 20.1 |
| 2474 | 24 | 5 | 26 | 38.2 | 20.1 |
| 2475 | 23 | 5 | 26 | 39.9 | 20.0 |
| 2476 | 22 | 5 | 26 | 42.4 | 20.0 |
| 2477 | 21 | 5 | 26 | 43.1 | 20.0 |
| 2478 | 20 | 5 | 26 | 41.7 | 20.0 |
| 2479 | 19 | 5 | 26 | 39.0 | 20.0 |
| 2480 | 18 | 5 | 25 | 38.1 | 20.0 |
| 2481 | 17 | 5 | 25 | 41.3 | 20.0 |
| 2482 | 16 | 5 | 25 | 46.5 | 20.0 |
| 2483 | 15 | 5 | 25 | 53.7 | 20.0 |

(* below the limit)

<!-- trim-corners: begin -->

## Trims at every corner (`twnotch trim-corners`)

Per corner: the trim of the three band channels (fine / coarse SCA code / tail DAC code), the trimmed image rejection, the start-up margin (worst decay ratio of the kick response over the LNA bench's start-up states: chosen codes with the tail one code up and either segment one off, and every coarse code at the highest chosen tail + 1; margin = -20 log10(ratio)), the tuning margin and largest in-band step (spec/sca.toml) and the DAC code headroom: codes left below / above the chosen tails, and the tail codes t0 that the measured zeros of the whole image band need (headroom to codes 0 and 63). Limits: rejection >= 35 dB, decay ratio < 1, margin >= 20 MHz, step <= 1.4 MHz, a code above every chosen tail.

| corner | trims 2400 / 2441.75 / 2483.5 MHz (fine/coarse/tail) | rejection dB | start-up ratio (margin dB) | tuning margin MHz | step MHz | chosen tails, headroom lo/hi | band zeros t0, headroom lo/hi | status |
|---|---|---|---|---|---|---|---|---|
| tt | 6/9/31 / 11/7/25 / 18/5/20 | 42.9 / 41.3 / 46.1 | 0.230 (12.8) | 135.7 | 1.03 | 20-31, 20 / 32 | 19.8-31.0, 19.8 / 32.0 | **FAIL**: stale: measured on another design state (re-run) |
| tt_m40_lo | not run | | | | | | | **FAIL** |
| tt_m40_hi | 10/14/14 / 5/12/10 / 31/9/6 | 47.1 / 44.4 / 45.4 | 0.182 (14.8) | 31.3 | 0.89 | 6-14, 6 / 49 | 6.0-13.7, 6.0 / 49.3 | **FAIL**: stale: measured on another design state (re-run) |
| tt_27_lo | not run | | | | | | | **FAIL** |
| tt_27_hi | not run | | | | | | | **FAIL** |
| tt_85_lo | 9/5/50 / 17/3/42 / 26/1/34 | 53.8 / 38.4 / 39.9 | 0.250 (12.0) | 20.0 | 1.05 | 34-50, 34 / 13 | 33.4-50.4, 33.4 / 12.6 | **FAIL**: tuning margin 20.0 MHz; stale: measured on another design state (re-run) |
| tt_85_hi | not run | | | | | | | **FAIL** |
| ss_m40_lo | not run | | | | | | | **FAIL** |
| ss_m40_hi | not run | | | | | | | **FAIL** |
| ss_27_lo | not run | | | | | | | **FAIL** |
| ss_27_hi | not run | | | | | | | **FAIL** |
| ss_85_lo | 10/5/49 / 18/3/40 / 1/2/32 | 46.6 / 51.0 / 51.0 | 0.241 (12.3) | 21.3 | 1.05 | 32-49, 32 / 14 | 32.0-48.9, 32.0 / 14.1 | pass |
| ss_85_hi | not run | | | | | | | **FAIL** |
| ff_m40_lo | not run | | | | | | | **FAIL** |
| ff_m40_hi | 23/14/13 / 14/12/9 / 11/10/6 | 48.5 / 45.3 / 38.9 | 0.217 (13.3) | 21.6 | 0.85 | 6-13, 6 / 50 | 5.5-13.0, 5.5 / 50.0 | pass |
| ff_27_lo | not run | | | | | | | **FAIL** |
| ff_27_hi | not run | | | | | | | **FAIL** |
| ff_85_lo | 30/4/46 / 14/3/38 / 24/1/30 | 40.2 / 40.4 / 43.7 | 0.219 (13.2) | 49.5 | 1.09 | 30-46, 30 / 17 | 30.2-45.6, 30.2 / 17.4 | **FAIL**: stale: measured on another design state (re-run) |
| ff_85_hi | 11/14/29 / 6/12/24 / 6/10/20 | 69.8 / 45.5 / 45.0 | 0.221 (13.1) | 31.6 | 0.89 | 20-29, 20 / 34 | 19.7-28.9, 19.7 / 34.1 | **FAIL**: stale: measured on another design state (re-run) |
| sf_m40_lo | not run | | | | | | | **FAIL** |
| sf_m40_hi | not run | | | | | | | **FAIL** |
| sf_27_lo | not run | | | | | | | **FAIL** |
| sf_27_hi | not run | | | | | | | **FAIL** |
| sf_85_lo | 8/5/48 / 17/3/40 / 1/2/32 | 42.6 / 41.7 / 44.5 | 0.211 (13.5) | 43.7 | 1.07 | 32-48, 32 / 15 | 31.9-48.0, 31.9 / 15.0 | **FAIL**: stale: measured on another design state (re-run) |
| sf_85_hi | not run | | | | | | | **FAIL** |
| fs_m40_lo | not run | | | | | | | **FAIL** |
| fs_m40_hi | not run | | | | | | | **FAIL** |
| fs_27_lo | not run | | | | | | | **FAIL** |
| fs_27_hi | not run | | | | | | | **FAIL** |
| fs_85_lo | 8/5/50 / 15/3/41 / 24/1/33 | 43.8 / 40.0 / 37.9 | 0.227 (12.9) | 23.2 | 1.07 | 33-50, 33 / 13 | 33.4-49.6, 33.4 / 13.4 | **FAIL**: stale: measured on another design state (re-run) |
| fs_85_hi | not run | | | | | | | **FAIL** |

**2 of 31 corners pass.** Form: short (the start-up transient is 15 ns in the short form, 200 ns in the full form; the notch sweeps and trim points are the same decks in both).

<!-- trim-corners: end -->
