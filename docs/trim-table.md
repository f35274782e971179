# Trim table (tt, short form)

Written by `twnotch trim-table --corner tt` (src/twnotch/trim.py). Every 1 MHz channel 2400-2483 MHz: the fine-segment code (5 bits), coarse-segment code (4 bits; both arrays on the dummy tank, docs/sca.md) and tail DAC code chosen by the trim search for that channel, the rejection at its image (f_RF - 220 MHz) and the voltage gain.

**84 of 84 channels reach 35 dB** (min 37.6 dB, median 43.0 dB). Reachable notch zeros 2047-2357 MHz (margin beyond the image band 93 MHz); largest gap between measured zeros in the image band +/- 10 MHz 0.99 MHz (141 zeros), against the 1.4 MHz that >= 35 dB needs (a zero within ~0.7 MHz of every image, docs/sca.md).

| f_RF MHz | fine code | coarse code | tail code | rejection dB | gain dB |
|---|---|---|---|---|---|
| 2400 | 31 | 8 | 32 | 44.2 | 23.7 |
| 2401 | 3 | 9 | 31 | 40.9 | 23.6 |
| 2402 | 2 | 9 | 31 | 45.0 | 23.6 |
| 2403 | 1 | 9 | 31 | 48.3 | 23.6 |
| 2404 | 26 | 8 | 31 | 48.6 | 23.6 |
| 2405 | 25 | 8 | 31 | 44.0 | 23.6 |
| 2406 | 23 | 8 | 31 | 43.2 | 23.6 |
| 2407 | 22 | 8 | 31 | 43.4 | 23.6 |
| 2408 | 21 | 8 | 31 | 41.0 | 23.5 |
| 2409 | 20 | 8 | 30 | 42.1 | 23.5 |
| 2410 | 18 | 8 | 30 | 41.9 | 23.5 |
| 2411 | 17 | 8 | 30 | 46.9 | 23.5 |
| 2412 | 16 | 8 | 30 | 52.7 | 23.5 |
| 2413 | 15 | 8 | 30 | 46.7 | 23.5 |
| 2414 | 14 | 8 | 30 | 41.7 | 23.4 |
| 2415 | 12 | 8 | 29 | 39.3 | 23.4 |
| 2416 | 11 | 8 | 29 | 42.8 | 23.4 |
| 2417 | 10 | 8 | 29 | 50.0 | 23.4 |
| 2418 | 9 | 8 | 29 | 59.4 | 23.4 |
| 2419 | 8 | 8 | 29 | 46.0 | 23.4 |
| 2420 | 7 | 8 | 29 | 41.6 | 23.4 |
| 2421 | 5 | 8 | 29 | 39.3 | 23.3 |
| 2422 | 4 | 8 | 28 | 42.0 | 23.3 |
| 2423 | 3 | 8 | 28 | 46.2 | 23.3 |
| 2424 | 2 | 8 | 28 | 48.6 | 23.3 |
| 2425 | 1 | 8 | 28 | 44.8 | 23.3 |
| 2426 | 27 | 7 | 28 | 48.0 | 23.3 |
| 2427 | 26 | 7 | 28 | 48.1 | 23.2 |
| 2428 | 25 | 7 | 28 | 43.3 | 23.2 |
| 2429 | 24 | 7 | 28 | 39.5 | 23.2 |
| 2430 | 23 | 7 | 27 | 39.6 | 23.2 |
| 2431 | 21 | 7 | 27 | 42.8 | 23.2 |
| 2432 | 20 | 7 | 27 | 49.5 | 23.2 |
| 2433 | 19 | 7 | 27 | 54.8 | 23.1 |
| 2434 | 18 | 7 | 27 | 46.4 | 23.1 |
| 2435 | 17 | 7 | 27 | 41.4 | 23.1 |
| 2436 | 16 | 7 | 27 | 38.1 | 23.1 |
| 2437 | 14 | 7 | 26 | 40.3 | 23.1 |
| 2438 | 13 | 7 | 26 | 44.5 | 23.1 |
| 2439 | 12 | 7 | 26 | 53.6 | 23.0 |
| 2440 | 11 | 7 | 26 | 54.4 | 23.0 |
| 2441 | 10 | 7 | 26 | 45.0 | 23.0 |
| 2442 | 9 | 7 | 26 | 40.6 | 23.0 |
| 2443 | 7 | 7 | 25 | 37.6 | 23.0 |
| 2444 | 6 | 7 | 25 | 40.6 | 23.0 |
| 2445 | 5 | 7 | 25 | 44.9 | 22.9 |
| 2446 | 4 | 7 | 25 | 54.5 | 22.9 |
| 2447 | 3 | 7 | 25 | 53.4 | 22.9 |
| 2448 | 28 | 6 | 25 | 49.1 | 22.9 |
| 2449 | 27 | 6 | 25 | 43.3 | 22.9 |
| 2450 | 26 | 6 | 25 | 39.5 | 22.9 |
| 2451 | 25 | 6 | 24 | 38.6 | 22.8 |
| 2452 | 23 | 6 | 24 | 39.9 | 22.8 |
| 2453 | 22 | 6 | 24 | 43.7 | 22.8 |
| 2454 | 21 | 6 | 24 | 47.8 | 22.8 |
| 2455 | 20 | 6 | 24 | 48.1 | 22.8 |
| 2456 | 19 | 6 | 24 | 43.5 | 22.8 |
| 2457 | 18 | 6 | 24 | 39.9 | 22.7 |
| 2458 | 17 | 6 | 23 | 39.3 | 22.7 |
| 2459 | 16 | 6 | 23 | 40.0 | 22.7 |
| 2460 | 15 | 6 | 23 | 40.8 | 22.7 |
| 2461 | 13 | 6 | 23 | 42.4 | 22.7 |
| 2462 | 12 | 6 | 23 | 43.9 | 22.7 |
| 2463 | 11 | 6 | 23 | 42.2 | 22.6 |
| 2464 | 10 | 6 | 23 | 40.0 | 22.6 |
| 2465 | 9 | 6 | 22 | 39.9 | 22.6 |
| 2466 | 8 | 6 | 22 | 42.3 | 22.6 |
| 2467 | 7 | 6 | 22 | 44.9 | 22.6 |
| 2468 | 6 | 6 | 22 | 43.8 | 22.6 |
| 2469 | 31 | 5 | 22 | 46.0 | 22.5 |
| 2470 | 30 | 5 | 22 | 46.3 | 22.5 |
| 2471 | 29 | 5 | 22 | 42.8 | 22.5 |
| 2472 | 28 | 5 | 22 | 39.6 | 22.5 |
| 2473 | 0 | 6 | 21 | 41.8 | 22.5 |
| 2474 | 26 | 5 | 21 | 41.2 | 22.4 |
| 2475 | 25 | 5 | 21 | 42.3 | 22.4 |
| 2476 | 24 | 5 | 21 | 41.2 | 22.4 |
| 2477 | 23 | 5 | 21 | 40.2 | 22.4 |
| 2478 | 21 | 5 | 21 | 39.5 | 22.4 |
| 2479 | 20 | 5 | 21 | 38.5 | 22.4 |
| 2480 | 19 | 5 | 20 | 38.4 | 22.3 |
| 2481 | 18 | 5 | 20 | 41.5 | 22.3 |
| 2482 | 17 | 5 | 20 | 46.2 | 22.3 |
| 2483 | 16 | 5 | 20 | 55.6 | 22.3 |

(* below the limit)

<!-- trim-corners: begin -->

## Trims at every corner (`twnotch trim-corners`)

Per corner: the trim of the three band channels (fine / coarse SCA code / tail DAC code), the trimmed image rejection, the start-up margin (worst decay ratio of the kick response over the LNA bench's start-up states: chosen codes with the tail one code up and either segment one off, and every coarse code at the highest chosen tail + 1; margin = -20 log10(ratio)), the tuning margin and largest in-band step (spec/sca.toml) and the DAC code headroom: codes left below / above the chosen tails, and the tail codes t0 that the measured zeros of the whole image band need (headroom to codes 0 and 63). Limits: rejection >= 35 dB, decay ratio < 1, margin >= 20 MHz, step <= 1.4 MHz, a code above every chosen tail.

| corner | trims 2400 / 2441.75 / 2483.5 MHz (fine/coarse/tail) | rejection dB | start-up ratio (margin dB) | tuning margin MHz | step MHz | chosen tails, headroom lo/hi | band zeros t0, headroom lo/hi | status |
|---|---|---|---|---|---|---|---|---|
| fs_27_lo | 2/5/39 / 12/3/32 / 22/1/25 | 43.7 / 40.0 / 39.1 | 0.253 (11.9) | 49.5 | 1.07 | 25-39, 25 / 24 | 24.7-39.0, 24.7 / 24.0 | pass |

**1 of 1 corners pass.** Form: short (the start-up transient is 15 ns in the short form, 200 ns in the full form; the notch sweeps and trim points are the same decks in both).

<!-- trim-corners: end -->
