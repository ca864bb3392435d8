<!-- written by scripts/loop_first_look.py; do not edit -->

| corner | cancellation | C_c over the null | sampling phase | after four reversals | ring | fine rate | offset, mV | delay, ns | adapt, us | first detection | reversals | ready after en | current at ready, uA | 0.9 I_ss after en | hold after en | ratio | lock, error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | none | 0.000 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | none | 0.000 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 23.5 us | 0 | 37.0 us | 26 | 231.9 us | 231.9 us | 0.661 | too few |
| tt | fixed | 1.075 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 16 | 22.1 us | 879 | 39.7 us | 39.7 us | 0.113 | yes, 776 ppm |
| tt | fixed | 1.075 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 11 | 22.1 us | 114 | 177.9 us | 177.9 us | 0.507 | no, 6041 ppm |
| tt | fixed | 1.075 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 14 | 22.1 us | 965 | 21.4 us | 22.1 us | 0.063 | yes, 737 ppm |
| tt | fixed | 1.075 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25351 ppm | 12 | 22.1 us | 820 | 63.1 us | 63.1 us | 0.180 | yes, 558 ppm |
| tt | fixed | 1.075 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25351 ppm | 14 | 22.1 us | 248 | 155.2 us | 155.2 us | 0.443 | yes, 558 ppm |
| tt | fixed | 1.075 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25351 ppm | 9 | 22.1 us | 762 | 79.9 us | 79.9 us | 0.228 | yes, 558 ppm |
| tt | fixed | 1.075 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23304 ppm | 11 | 22.0 us | 708 | 92.4 us | 92.4 us | 0.263 | yes, 720 ppm |
| tt | fixed | 1.075 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23304 ppm | 14 | 22.0 us | 276 | 151.7 us | 151.7 us | 0.432 | yes, 720 ppm |
| tt | fixed | 1.075 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23304 ppm | 9 | 22.0 us | 687 | 96.6 us | 96.6 us | 0.276 | yes, 720 ppm |
| tt | fixed | 1.075 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21262 ppm | 11 | 22.0 us | 665 | 100.6 us | 100.6 us | 0.287 | yes, 987 ppm |
| tt | fixed | 1.075 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21262 ppm | 14 | 22.0 us | 284 | 150.7 us | 150.7 us | 0.430 | yes, 987 ppm |
| tt | fixed | 1.075 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21262 ppm | 9 | 22.0 us | 554 | 118.2 us | 118.2 us | 0.337 | yes, 987 ppm |
| tt | fixed | 1.075 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.45 us, -17095 ppm | 11 | 21.9 us | 590 | 113.0 us | 113.0 us | 0.322 | yes, 564 ppm |
| tt | fixed | 1.075 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.45 us, -17095 ppm | 15 | 21.9 us | 308 | 147.7 us | 147.7 us | 0.421 | no, 1107 ppm |
| tt | fixed | 1.075 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.45 us, -17095 ppm | 9 | 21.9 us | 499 | 125.4 us | 125.4 us | 0.358 | yes, 564 ppm |
| tt | trimmed +0.0% | 1.000 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 4.87 us, +329883 ppm | 279 | 18.4 us | 3 | 273.3 us | 273.3 us | 0.779 | no, 305043 ppm |
| tt | trimmed +0.0% | 1.000 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 4.87 us, +329883 ppm | 218 | 18.4 us | 2 | 277.0 us | 277.0 us | 0.790 | no, 315498 ppm |
| tt | trimmed +0.0% | 1.000 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 4.87 us, +329883 ppm | 268 | 18.4 us | 2 | 283.7 us | 283.7 us | 0.809 | no, 305889 ppm |
| tt | trimmed +0.0% | 1.000 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 3.78 us, +465623 ppm | 90 | 17.3 us | 2 | 281.2 us | 281.2 us | 0.802 | no, 468956 ppm |
| tt | trimmed +0.0% | 1.000 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 3.78 us, +465623 ppm | 105 | 17.3 us | 2 | 281.7 us | 281.7 us | 0.803 | no, 465670 ppm |
| tt | trimmed +0.0% | 1.000 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 3.78 us, +465623 ppm | 88 | 17.3 us | 2 | 284.5 us | 284.5 us | 0.811 | no, 468152 ppm |
| tt | trimmed +0.0% | 1.000 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 2.37 us, +643864 ppm | 99 | 15.9 us | 1 | 286.0 us | 286.0 us | 0.815 | no, 632453 ppm |
| tt | trimmed +0.0% | 1.000 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 2.37 us, +643864 ppm | 85 | 15.9 us | 1 | 285.9 us | 285.9 us | 0.815 | no, 632999 ppm |
| tt | trimmed +0.0% | 1.000 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 2.37 us, +643864 ppm | 103 | 15.9 us | 1 | 284.0 us | 284.0 us | 0.810 | no, 630313 ppm |
| tt | trimmed +0.0% | 1.000 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 7.60 us, +53309 ppm | 63 | 21.1 us | 18 | 226.1 us | 226.1 us | 0.645 | no, 58830 ppm |
| tt | trimmed +0.0% | 1.000 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 7.60 us, +53309 ppm | 59 | 21.1 us | 10 | 240.5 us | 240.5 us | 0.686 | no, 56366 ppm |
| tt | trimmed +0.0% | 1.000 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 7.60 us, +53309 ppm | 61 | 21.1 us | 15 | 231.5 us | 231.5 us | 0.660 | no, 57816 ppm |
| tt | trimmed +0.0% | 1.000 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 7.68 us, +46783 ppm | 56 | 21.2 us | 16 | 229.2 us | 229.2 us | 0.654 | no, 51978 ppm |
| tt | trimmed +0.0% | 1.000 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 7.68 us, +46783 ppm | 51 | 21.2 us | 12 | 237.7 us | 237.7 us | 0.678 | no, 48741 ppm |
| tt | trimmed +0.0% | 1.000 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 7.68 us, +46783 ppm | 55 | 21.2 us | 15 | 231.0 us | 231.0 us | 0.659 | no, 51074 ppm |
| tt | trimmed +2.5% | 1.025 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25296 ppm | 12 | 22.1 us | 809 | 66.7 us | 66.7 us | 0.190 | yes, 493 ppm |
| tt | trimmed +2.5% | 1.025 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25296 ppm | 13 | 22.1 us | 262 | 153.4 us | 153.4 us | 0.438 | yes, 493 ppm |
| tt | trimmed +2.5% | 1.025 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25296 ppm | 9 | 22.1 us | 765 | 79.3 us | 79.3 us | 0.226 | yes, 493 ppm |
| tt | trimmed +2.5% | 1.025 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23249 ppm | 11 | 22.0 us | 752 | 82.6 us | 82.6 us | 0.236 | yes, 381 ppm |
| tt | trimmed +2.5% | 1.025 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23249 ppm | 14 | 22.0 us | 275 | 151.8 us | 151.8 us | 0.433 | yes, 381 ppm |
| tt | trimmed +2.5% | 1.025 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23249 ppm | 9 | 22.0 us | 667 | 100.5 us | 100.5 us | 0.286 | yes, 381 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.47 us, -19093 ppm | 11 | 22.0 us | 705 | 93.0 us | 93.0 us | 0.265 | yes, 555 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.47 us, -19093 ppm | 15 | 22.0 us | 328 | 145.4 us | 145.4 us | 0.415 | yes, 555 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.47 us, -19093 ppm | 9 | 22.0 us | 583 | 114.0 us | 114.0 us | 0.325 | yes, 555 ppm |
| tt | trimmed +2.5% | 1.025 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.42 us, -14925 ppm | 12 | 21.9 us | 771 | 77.7 us | 77.7 us | 0.221 | yes, 740 ppm |
| tt | trimmed +2.5% | 1.025 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.42 us, -14925 ppm | 14 | 21.9 us | 285 | 150.5 us | 150.5 us | 0.429 | yes, 740 ppm |
| tt | trimmed +2.5% | 1.025 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.42 us, -14925 ppm | 9 | 21.9 us | 686 | 96.7 us | 96.7 us | 0.276 | yes, 740 ppm |
| tt | trimmed +2.5% | 1.025 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.37 us, -10763 ppm | 12 | 21.9 us | 691 | 95.6 us | 95.6 us | 0.273 | yes, 727 ppm |
| tt | trimmed +2.5% | 1.025 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.37 us, -10763 ppm | 14 | 21.9 us | 255 | 154.2 us | 154.2 us | 0.440 | no, 1324 ppm |
| tt | trimmed +2.5% | 1.025 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.37 us, -10763 ppm | 9 | 21.9 us | 690 | 95.9 us | 95.9 us | 0.273 | yes, 727 ppm |
| tt | trimmed +5.0% | 1.050 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27401 ppm | 15 | 22.1 us | 850 | 52.4 us | 52.4 us | 0.150 | yes, 589 ppm |
| tt | trimmed +5.0% | 1.050 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27401 ppm | 11 | 22.1 us | 128 | 174.6 us | 174.6 us | 0.498 | no, 1850 ppm |
| tt | trimmed +5.0% | 1.050 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27401 ppm | 13 | 22.1 us | 1007 | 20.7 us | 22.1 us | 0.063 | yes, 940 ppm |
| tt | trimmed +5.0% | 1.050 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23249 ppm | 11 | 22.0 us | 756 | 81.5 us | 81.5 us | 0.232 | yes, 381 ppm |
| tt | trimmed +5.0% | 1.050 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23249 ppm | 14 | 22.0 us | 292 | 149.7 us | 149.7 us | 0.427 | yes, 381 ppm |
| tt | trimmed +5.0% | 1.050 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23249 ppm | 9 | 22.0 us | 771 | 77.7 us | 77.7 us | 0.222 | yes, 381 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21197 ppm | 11 | 22.0 us | 735 | 86.4 us | 86.4 us | 0.246 | yes, 523 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21197 ppm | 14 | 22.0 us | 293 | 149.5 us | 149.5 us | 0.426 | yes, 523 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21197 ppm | 9 | 22.0 us | 651 | 103.2 us | 103.2 us | 0.294 | yes, 523 ppm |
| tt | trimmed +5.0% | 1.050 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.47 us, -19149 ppm | 11 | 22.0 us | 618 | 108.7 us | 108.7 us | 0.310 | yes, 898 ppm |
| tt | trimmed +5.0% | 1.050 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.47 us, -19149 ppm | 15 | 22.0 us | 330 | 145.1 us | 145.1 us | 0.414 | yes, 898 ppm |
| tt | trimmed +5.0% | 1.050 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.47 us, -19149 ppm | 8 | 22.0 us | 493 | 126.2 us | 126.2 us | 0.360 | yes, 898 ppm |
| tt | trimmed +5.0% | 1.050 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.42 us, -14990 ppm | 11 | 21.9 us | 654 | 102.7 us | 102.7 us | 0.293 | yes, 733 ppm |
| tt | trimmed +5.0% | 1.050 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.42 us, -14990 ppm | 15 | 21.9 us | 291 | 149.6 us | 149.6 us | 0.427 | no, 1147 ppm |
| tt | trimmed +5.0% | 1.050 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.42 us, -14990 ppm | 9 | 21.9 us | 604 | 110.8 us | 110.8 us | 0.316 | yes, 733 ppm |
| tt | trimmed +7.5% | 1.075 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 16 | 22.1 us | 879 | 39.7 us | 39.7 us | 0.113 | yes, 776 ppm |
| tt | trimmed +7.5% | 1.075 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 11 | 22.1 us | 114 | 177.9 us | 177.9 us | 0.507 | no, 6041 ppm |
| tt | trimmed +7.5% | 1.075 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 14 | 22.1 us | 965 | 21.4 us | 22.1 us | 0.063 | yes, 737 ppm |
| tt | trimmed +7.5% | 1.075 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25351 ppm | 12 | 22.1 us | 820 | 63.1 us | 63.1 us | 0.180 | yes, 558 ppm |
| tt | trimmed +7.5% | 1.075 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25351 ppm | 14 | 22.1 us | 248 | 155.2 us | 155.2 us | 0.443 | yes, 558 ppm |
| tt | trimmed +7.5% | 1.075 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25351 ppm | 9 | 22.1 us | 762 | 79.9 us | 79.9 us | 0.228 | yes, 558 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23304 ppm | 11 | 22.0 us | 708 | 92.4 us | 92.4 us | 0.263 | yes, 720 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23304 ppm | 14 | 22.0 us | 276 | 151.7 us | 151.7 us | 0.432 | yes, 720 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23304 ppm | 9 | 22.0 us | 687 | 96.6 us | 96.6 us | 0.276 | yes, 720 ppm |
| tt | trimmed +7.5% | 1.075 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21262 ppm | 11 | 22.0 us | 665 | 100.6 us | 100.6 us | 0.287 | yes, 987 ppm |
| tt | trimmed +7.5% | 1.075 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21262 ppm | 14 | 22.0 us | 284 | 150.7 us | 150.7 us | 0.430 | yes, 987 ppm |
| tt | trimmed +7.5% | 1.075 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21262 ppm | 9 | 22.0 us | 554 | 118.2 us | 118.2 us | 0.337 | yes, 987 ppm |
| tt | trimmed +7.5% | 1.075 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.45 us, -17095 ppm | 11 | 21.9 us | 590 | 113.0 us | 113.0 us | 0.322 | yes, 564 ppm |
| tt | trimmed +7.5% | 1.075 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.45 us, -17095 ppm | 15 | 21.9 us | 308 | 147.7 us | 147.7 us | 0.421 | no, 1107 ppm |
| tt | trimmed +7.5% | 1.075 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.45 us, -17095 ppm | 9 | 21.9 us | 499 | 125.4 us | 125.4 us | 0.358 | yes, 564 ppm |
| tt | trimmed +10.0% | 1.100 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 19 | 22.1 us | 691 | 95.9 us | 95.9 us | 0.274 | yes, 435 ppm |
| tt | trimmed +10.0% | 1.100 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 30 | 22.1 us | 17 | 229.5 us | 229.5 us | 0.654 | no, 22331 ppm |
| tt | trimmed +10.0% | 1.100 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 18 | 22.1 us | 10 | 242.3 us | 242.3 us | 0.691 | no, 22331 ppm |
| tt | trimmed +10.0% | 1.100 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27456 ppm | 14 | 22.1 us | 831 | 59.5 us | 59.5 us | 0.170 | yes, 342 ppm |
| tt | trimmed +10.0% | 1.100 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27456 ppm | 12 | 22.1 us | 82 | 186.7 us | 186.7 us | 0.532 | no, 4603 ppm |
| tt | trimmed +10.0% | 1.100 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27456 ppm | 12 | 22.1 us | 951 | 21.5 us | 22.1 us | 0.063 | yes, 206 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25415 ppm | 12 | 22.1 us | 822 | 62.5 us | 62.5 us | 0.178 | yes, 275 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25415 ppm | 13 | 22.1 us | 292 | 149.7 us | 149.7 us | 0.427 | no, 1024 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25415 ppm | 10 | 22.1 us | 819 | 63.5 us | 63.5 us | 0.181 | yes, 275 ppm |
| tt | trimmed +10.0% | 1.100 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21261 ppm | 11 | 22.0 us | 641 | 105.0 us | 105.0 us | 0.299 | yes, 849 ppm |
| tt | trimmed +10.0% | 1.100 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21261 ppm | 14 | 22.0 us | 300 | 148.7 us | 148.7 us | 0.424 | yes, 849 ppm |
| tt | trimmed +10.0% | 1.100 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21261 ppm | 8 | 22.0 us | 511 | 123.9 us | 123.9 us | 0.353 | yes, 849 ppm |
| tt | trimmed +10.0% | 1.100 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.47 us, -19204 ppm | 11 | 22.0 us | 643 | 104.6 us | 104.6 us | 0.298 | yes, 557 ppm |
| tt | trimmed +10.0% | 1.100 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.47 us, -19204 ppm | 14 | 22.0 us | 281 | 151.0 us | 151.0 us | 0.431 | no, 1064 ppm |
| tt | trimmed +10.0% | 1.100 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.47 us, -19204 ppm | 9 | 22.0 us | 519 | 122.8 us | 122.8 us | 0.350 | yes, 557 ppm |
| tt | trimmed +12.5% | 1.125 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.63 us, -31613 ppm | 40 | 22.1 us | 22 | 221.0 us | 221.0 us | 0.630 | no, 30030 ppm |
| tt | trimmed +12.5% | 1.125 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.63 us, -31613 ppm | 38 | 22.1 us | 22 | 221.7 us | 221.7 us | 0.632 | no, 30030 ppm |
| tt | trimmed +12.5% | 1.125 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.63 us, -31613 ppm | 56 | 22.1 us | 28 | 215.1 us | 215.1 us | 0.613 | no, 30030 ppm |
| tt | trimmed +12.5% | 1.125 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.61 us, -29564 ppm | 12 | 22.1 us | 15 | 233.0 us | 233.0 us | 0.664 | no, 25833 ppm |
| tt | trimmed +12.5% | 1.125 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.61 us, -29564 ppm | 34 | 22.1 us | 12 | 238.2 us | 238.2 us | 0.679 | no, 25833 ppm |
| tt | trimmed +12.5% | 1.125 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.61 us, -29564 ppm | 26 | 22.1 us | 18 | 227.0 us | 227.0 us | 0.647 | no, 25833 ppm |
| tt | trimmed +12.5% | 1.125 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27520 ppm | 6 | 22.1 us | 9 | 245.6 us | 245.6 us | 0.700 | no, 22596 ppm |
| tt | trimmed +12.5% | 1.125 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27520 ppm | 32 | 22.1 us | 19 | 224.8 us | 224.8 us | 0.641 | no, 22596 ppm |
| tt | trimmed +12.5% | 1.125 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27520 ppm | 8 | 22.1 us | 12 | 238.6 us | 238.6 us | 0.680 | no, 22596 ppm |
| tt | trimmed +12.5% | 1.125 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23368 ppm | 11 | 22.0 us | 619 | 108.6 us | 108.6 us | 0.310 | yes, 496 ppm |
| tt | trimmed +12.5% | 1.125 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23368 ppm | 14 | 22.0 us | 269 | 152.5 us | 152.5 us | 0.435 | no, 1050 ppm |
| tt | trimmed +12.5% | 1.125 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23368 ppm | 9 | 22.0 us | 597 | 112.0 us | 112.0 us | 0.319 | yes, 352 ppm |
| tt | trimmed +12.5% | 1.125 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21317 ppm | 11 | 22.0 us | 614 | 109.3 us | 109.3 us | 0.312 | yes, 527 ppm |
| tt | trimmed +12.5% | 1.125 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21317 ppm | 15 | 22.0 us | 282 | 150.9 us | 150.9 us | 0.430 | no, 1333 ppm |
| tt | trimmed +12.5% | 1.125 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.50 us, -21317 ppm | 8 | 22.0 us | 435 | 133.2 us | 133.2 us | 0.380 | yes, 503 ppm |
| tt | trimmed +15.0% | 1.150 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.63 us, -31613 ppm | 34 | 22.1 us | 26 | 217.5 us | 217.5 us | 0.620 | no, 32345 ppm |
| tt | trimmed +15.0% | 1.150 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.63 us, -31613 ppm | 40 | 22.1 us | 30 | 213.1 us | 213.1 us | 0.608 | no, 32345 ppm |
| tt | trimmed +15.0% | 1.150 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.63 us, -31613 ppm | 50 | 22.1 us | 30 | 213.5 us | 213.5 us | 0.609 | no, 32345 ppm |
| tt | trimmed +15.0% | 1.150 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.61 us, -29564 ppm | 18 | 22.1 us | 23 | 220.9 us | 220.9 us | 0.630 | no, 29403 ppm |
| tt | trimmed +15.0% | 1.150 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.61 us, -29564 ppm | 38 | 22.1 us | 19 | 226.2 us | 226.2 us | 0.645 | no, 29403 ppm |
| tt | trimmed +15.0% | 1.150 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.61 us, -29564 ppm | 28 | 22.1 us | 23 | 220.4 us | 220.4 us | 0.628 | no, 29403 ppm |
| tt | trimmed +15.0% | 1.150 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27520 ppm | 8 | 22.1 us | 17 | 228.7 us | 228.7 us | 0.652 | no, 27629 ppm |
| tt | trimmed +15.0% | 1.150 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27520 ppm | 36 | 22.1 us | 26 | 217.3 us | 217.3 us | 0.620 | no, 27629 ppm |
| tt | trimmed +15.0% | 1.150 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27520 ppm | 10 | 22.1 us | 19 | 224.7 us | 224.7 us | 0.641 | no, 27629 ppm |
| tt | trimmed +15.0% | 1.150 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25470 ppm | 12 | 22.1 us | 786 | 73.6 us | 73.6 us | 0.210 | yes, 614 ppm |
| tt | trimmed +15.0% | 1.150 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25470 ppm | 13 | 22.1 us | 295 | 149.3 us | 149.3 us | 0.426 | no, 1420 ppm |
| tt | trimmed +15.0% | 1.150 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.55 us, -25470 ppm | 10 | 22.1 us | 854 | 50.8 us | 50.8 us | 0.145 | yes, 421 ppm |
| tt | trimmed +15.0% | 1.150 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23423 ppm | 11 | 22.0 us | 686 | 96.8 us | 96.8 us | 0.276 | yes, 644 ppm |
| tt | trimmed +15.0% | 1.150 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23423 ppm | 14 | 22.0 us | 271 | 152.3 us | 152.3 us | 0.434 | no, 1529 ppm |
| tt | trimmed +15.0% | 1.150 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.53 us, -23423 ppm | 9 | 22.0 us | 621 | 108.3 us | 108.3 us | 0.309 | yes, 644 ppm |
| tt | trimmed +20.0% | 1.200 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.66 us, -33710 ppm | 22 | 22.2 us | 37 | 207.6 us | 207.6 us | 0.592 | no, 38866 ppm |
| tt | trimmed +20.0% | 1.200 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.66 us, -33710 ppm | 48 | 22.2 us | 33 | 210.9 us | 210.9 us | 0.601 | no, 38866 ppm |
| tt | trimmed +20.0% | 1.200 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.66 us, -33710 ppm | 32 | 22.2 us | 38 | 207.0 us | 207.0 us | 0.590 | no, 38866 ppm |
| tt | trimmed +20.0% | 1.200 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.66 us, -33774 ppm | 24 | 22.2 us | 35 | 209.7 us | 209.7 us | 0.598 | no, 38450 ppm |
| tt | trimmed +20.0% | 1.200 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.66 us, -33774 ppm | 48 | 22.2 us | 45 | 202.5 us | 202.5 us | 0.577 | no, 38450 ppm |
| tt | trimmed +20.0% | 1.200 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.66 us, -33774 ppm | 32 | 22.2 us | 34 | 210.2 us | 210.2 us | 0.599 | no, 38450 ppm |
| tt | trimmed +20.0% | 1.200 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.63 us, -31722 ppm | 20 | 22.1 us | 34 | 210.0 us | 210.0 us | 0.599 | no, 37002 ppm |
| tt | trimmed +20.0% | 1.200 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.63 us, -31722 ppm | 46 | 22.1 us | 37 | 207.9 us | 207.9 us | 0.593 | no, 37002 ppm |
| tt | trimmed +20.0% | 1.200 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.63 us, -31722 ppm | 26 | 22.1 us | 36 | 208.9 us | 208.9 us | 0.596 | no, 37002 ppm |
| tt | trimmed +20.0% | 1.200 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.61 us, -29683 ppm | 12 | 22.1 us | 32 | 211.6 us | 211.6 us | 0.604 | no, 35175 ppm |
| tt | trimmed +20.0% | 1.200 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.61 us, -29683 ppm | 44 | 22.1 us | 31 | 212.5 us | 212.5 us | 0.606 | no, 35175 ppm |
| tt | trimmed +20.0% | 1.200 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.61 us, -29683 ppm | 20 | 22.1 us | 34 | 209.7 us | 209.7 us | 0.598 | no, 35175 ppm |
| tt | trimmed +20.0% | 1.200 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27639 ppm | 12 | 22.1 us | 31 | 212.6 us | 212.6 us | 0.606 | no, 34395 ppm |
| tt | trimmed +20.0% | 1.200 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27639 ppm | 42 | 22.1 us | 42 | 204.3 us | 204.3 us | 0.583 | no, 34395 ppm |
| tt | trimmed +20.0% | 1.200 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.58 us, -27639 ppm | 18 | 22.1 us | 30 | 213.0 us | 213.0 us | 0.607 | no, 34395 ppm |
| tt | trimmed +30.0% | 1.300 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.74 us, -40013 ppm | 2 | 22.2 us | 46 | 202.3 us | 202.3 us | 0.577 | too few |
| tt | trimmed +30.0% | 1.300 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.74 us, -40013 ppm | 2 | 22.2 us | 46 | 202.3 us | 202.3 us | 0.577 | too few |
| tt | trimmed +30.0% | 1.300 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.74 us, -40013 ppm | 2 | 22.2 us | 46 | 202.3 us | 202.3 us | 0.577 | too few |
| tt | trimmed +30.0% | 1.300 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.71 us, -37969 ppm | 2 | 22.2 us | 45 | 202.5 us | 202.5 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.71 us, -37969 ppm | 2 | 22.2 us | 45 | 202.5 us | 202.5 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.71 us, -37969 ppm | 2 | 22.2 us | 45 | 202.5 us | 202.5 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.71 us, -38032 ppm | 2 | 22.2 us | 45 | 202.7 us | 202.7 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.71 us, -38032 ppm | 2 | 22.2 us | 45 | 202.7 us | 202.7 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.71 us, -38032 ppm | 2 | 22.2 us | 45 | 202.7 us | 202.7 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.69 us, -35983 ppm | 2 | 22.2 us | 45 | 202.6 us | 202.6 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.69 us, -35983 ppm | 2 | 22.2 us | 45 | 202.6 us | 202.6 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.69 us, -35983 ppm | 2 | 22.2 us | 45 | 202.6 us | 202.6 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.66 us, -33946 ppm | 2 | 22.2 us | 45 | 202.8 us | 202.8 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.66 us, -33946 ppm | 2 | 22.2 us | 45 | 202.8 us | 202.8 us | 0.578 | too few |
| tt | trimmed +30.0% | 1.300 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.66 us, -33946 ppm | 2 | 22.2 us | 45 | 202.8 us | 202.8 us | 0.578 | too few |
| tt | trimmed +2.5% | 1.025 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.89 us, -26296 ppm | 15 | 19.4 us | 934 | 18.7 us | 19.4 us | 0.055 | yes, 545 ppm |
| tt | trimmed +2.5% | 1.025 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.94 us, -23830 ppm | 11 | 24.4 us | 567 | 118.8 us | 118.8 us | 0.339 | yes, 221 ppm |
| tt | trimmed +2.5% | 1.025 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.55 us, -25296 ppm | 11 | 22.1 us | 678 | 98.3 us | 98.3 us | 0.280 | yes, 391 ppm |
| tt | trimmed +2.5% | 1.025 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 8.55 us, -25296 ppm | 16 | 28.6 us | 739 | 92.1 us | 92.1 us | 0.263 | yes, 493 ppm |
| tt | trimmed +2.5% | 1.025 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.87 us, -24104 ppm | 12 | 19.4 us | 934 | 18.9 us | 19.4 us | 0.055 | yes, 498 ppm |
| tt | trimmed +2.5% | 1.025 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 7.51 us, +274161 ppm | 236 | 21.0 us | 3 | 274.2 us | 274.2 us | 0.782 | no, 221747 ppm |
| tt | trimmed +2.5% | 1.025 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.53 us, -23249 ppm | 12 | 22.0 us | 817 | 64.2 us | 64.2 us | 0.183 | yes, 373 ppm |
| tt | trimmed +2.5% | 1.025 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 8.53 us, -23249 ppm | 15 | 28.5 us | 721 | 96.1 us | 96.1 us | 0.274 | yes, 381 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.82 us, -19654 ppm | 10 | 19.3 us | 791 | 69.3 us | 69.3 us | 0.198 | yes, 637 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 6.05 us, +441584 ppm | 175 | 19.5 us | 1 | 298.5 us | 298.5 us | 0.851 | no, 406901 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.47 us, -19093 ppm | 11 | 22.0 us | 604 | 110.9 us | 110.9 us | 0.316 | yes, 537 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 8.47 us, -19093 ppm | 15 | 28.5 us | 606 | 117.1 us | 117.1 us | 0.334 | yes, 555 ppm |
| tt | trimmed +2.5% | 1.025 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.79 us, -17469 ppm | 11 | 19.3 us | 821 | 60.0 us | 60.0 us | 0.171 | yes, 723 ppm |
| tt | trimmed +2.5% | 1.025 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 4.98 us, +581542 ppm | 137 | 18.5 us | 1 | 288.2 us | 288.2 us | 0.822 | no, 562862 ppm |
| tt | trimmed +2.5% | 1.025 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.42 us, -14925 ppm | 12 | 21.9 us | 745 | 84.0 us | 84.0 us | 0.240 | yes, 857 ppm |
| tt | trimmed +2.5% | 1.025 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 8.42 us, -14925 ppm | 15 | 28.4 us | 524 | 128.7 us | 128.7 us | 0.367 | yes, 740 ppm |
| tt | trimmed +2.5% | 1.025 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.74 us, -13008 ppm | 11 | 19.2 us | 711 | 89.0 us | 89.0 us | 0.254 | yes, 598 ppm |
| tt | trimmed +2.5% | 1.025 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 4.09 us, +710372 ppm | 86 | 17.6 us | 1 | 292.1 us | 292.1 us | 0.833 | no, 705901 ppm |
| tt | trimmed +2.5% | 1.025 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.37 us, -10763 ppm | 12 | 21.9 us | 661 | 101.3 us | 101.3 us | 0.289 | yes, 712 ppm |
| tt | trimmed +2.5% | 1.025 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 8.37 us, -10763 ppm | 16 | 28.4 us | 572 | 122.0 us | 122.0 us | 0.348 | yes, 727 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 8.16 us, +6297 ppm | 34 | 21.7 us | 97 | 181.9 us | 181.9 us | 0.519 | no, 25550 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 2.37 us, +643865 ppm | 101 | 15.9 us | 1 | 283.9 us | 283.9 us | 0.810 | no, 629325 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 8.50 us, -21197 ppm | 11 | 22.0 us | 732 | 87.2 us | 87.2 us | 0.249 | yes, 523 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 8.53 us, -23305 ppm | 11 | 22.0 us | 738 | 85.8 us | 85.8 us | 0.245 | yes, 814 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 8.39 us, -12842 ppm | 12 | 21.9 us | 740 | 85.2 us | 85.2 us | 0.243 | yes, 902 ppm |
| tt | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 2.97 us, +570922 ppm | 87 | 16.5 us | 2 | 281.6 us | 281.6 us | 0.803 | no, 522482 ppm |
| tt | trimmed +5.0% | 1.050 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.92 us, -28544 ppm | 14 | 19.4 us | 857 | 46.9 us | 46.9 us | 0.134 | yes, 568 ppm |
| tt | trimmed +5.0% | 1.050 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.94 us, -23830 ppm | 11 | 24.4 us | 634 | 108.5 us | 108.5 us | 0.309 | yes, 180 ppm |
| tt | trimmed +5.0% | 1.050 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.58 us, -27401 ppm | 14 | 22.1 us | 800 | 69.6 us | 69.6 us | 0.199 | yes, 632 ppm |
| tt | trimmed +5.0% | 1.050 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 8.58 us, -27401 ppm | 19 | 28.6 us | 783 | 80.9 us | 80.9 us | 0.231 | yes, 589 ppm |
| tt | trimmed +5.0% | 1.050 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.90 us, -26357 ppm | 13 | 19.4 us | 889 | 31.8 us | 31.8 us | 0.091 | yes, 78 ppm |
| tt | trimmed +5.0% | 1.050 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.91 us, -22057 ppm | 11 | 24.4 us | 576 | 117.6 us | 117.6 us | 0.335 | yes, 555 ppm |
| tt | trimmed +5.0% | 1.050 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.53 us, -23249 ppm | 11 | 22.0 us | 716 | 90.7 us | 90.7 us | 0.259 | yes, 228 ppm |
| tt | trimmed +5.0% | 1.050 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 8.53 us, -23249 ppm | 15 | 28.5 us | 640 | 111.7 us | 111.7 us | 0.319 | yes, 381 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.84 us, -21906 ppm | 10 | 19.3 us | 786 | 70.9 us | 70.9 us | 0.202 | yes, 742 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.86 us, -18457 ppm | 11 | 24.4 us | 620 | 110.8 us | 110.8 us | 0.316 | yes, 518 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.50 us, -21197 ppm | 11 | 22.0 us | 717 | 90.4 us | 90.4 us | 0.258 | yes, 668 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 8.50 us, -21197 ppm | 15 | 28.5 us | 619 | 115.0 us | 115.0 us | 0.328 | yes, 523 ppm |
| tt | trimmed +5.0% | 1.050 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.82 us, -19715 ppm | 10 | 19.3 us | 759 | 77.9 us | 77.9 us | 0.222 | yes, 897 ppm |
| tt | trimmed +5.0% | 1.050 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.81 us, -14845 ppm | 12 | 24.3 us | 625 | 109.9 us | 109.9 us | 0.313 | yes, 754 ppm |
| tt | trimmed +5.0% | 1.050 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.47 us, -19149 ppm | 11 | 22.0 us | 698 | 94.4 us | 94.4 us | 0.269 | yes, 862 ppm |
| tt | trimmed +5.0% | 1.050 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 8.47 us, -19149 ppm | 14 | 28.5 us | 461 | 136.6 us | 136.6 us | 0.390 | yes, 898 ppm |
| tt | trimmed +5.0% | 1.050 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.79 us, -17531 ppm | 10 | 19.3 us | 715 | 88.1 us | 88.1 us | 0.251 | yes, 601 ppm |
| tt | trimmed +5.0% | 1.050 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.78 us, -13062 ppm | 12 | 24.3 us | 618 | 111.0 us | 111.0 us | 0.316 | yes, 710 ppm |
| tt | trimmed +5.0% | 1.050 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.42 us, -14990 ppm | 11 | 21.9 us | 575 | 115.2 us | 115.2 us | 0.329 | yes, 694 ppm |
| tt | trimmed +5.0% | 1.050 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 8.42 us, -14990 ppm | 15 | 28.4 us | 492 | 132.7 us | 132.7 us | 0.378 | yes, 733 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 7.80 us, +36151 ppm | 48 | 21.3 us | 38 | 206.6 us | 206.6 us | 0.589 | no, 43064 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 8.47 us, -19093 ppm | 11 | 22.0 us | 708 | 92.3 us | 92.3 us | 0.263 | yes, 555 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 8.53 us, -23304 ppm | 11 | 22.0 us | 751 | 82.8 us | 82.8 us | 0.236 | yes, 719 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 8.55 us, -25415 ppm | 12 | 22.1 us | 814 | 65.0 us | 65.0 us | 0.185 | yes, 272 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 8.45 us, -17058 ppm | 11 | 21.9 us | 658 | 102.0 us | 102.0 us | 0.291 | yes, 461 ppm |
| tt | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 8.40 us, -12917 ppm | 11 | 21.9 us | 632 | 106.3 us | 106.3 us | 0.303 | yes, 787 ppm |
| tt | trimmed +7.5% | 1.075 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.95 us, -30797 ppm | 19 | 19.4 us | 754 | 79.4 us | 79.4 us | 0.226 | yes, 597 ppm |
| tt | trimmed +7.5% | 1.075 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.97 us, -25657 ppm | 12 | 24.5 us | 695 | 97.4 us | 97.4 us | 0.278 | yes, 256 ppm |
| tt | trimmed +7.5% | 1.075 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 15 | 22.1 us | 803 | 68.7 us | 68.7 us | 0.196 | yes, 761 ppm |
| tt | trimmed +7.5% | 1.075 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 8.60 us, -29510 ppm | 21 | 28.6 us | 999 | 23.4 us | 28.6 us | 0.082 | yes, 776 ppm |
| tt | trimmed +7.5% | 1.075 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.92 us, -28604 ppm | 15 | 19.4 us | 890 | 31.6 us | 31.6 us | 0.090 | yes, 248 ppm |
| tt | trimmed +7.5% | 1.075 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.94 us, -23883 ppm | 11 | 24.4 us | 668 | 102.6 us | 102.6 us | 0.293 | yes, 576 ppm |
| tt | trimmed +7.5% | 1.075 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.55 us, -25351 ppm | 12 | 22.1 us | 740 | 85.3 us | 85.3 us | 0.243 | yes, 564 ppm |
| tt | trimmed +7.5% | 1.075 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 8.55 us, -25351 ppm | 16 | 28.6 us | 834 | 64.7 us | 64.7 us | 0.185 | yes, 558 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.87 us, -24165 ppm | 12 | 19.4 us | 936 | 18.9 us | 19.4 us | 0.055 | yes, 838 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.89 us, -20286 ppm | 11 | 24.4 us | 542 | 122.3 us | 122.3 us | 0.349 | yes, 732 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.53 us, -23304 ppm | 11 | 22.0 us | 683 | 97.4 us | 97.4 us | 0.278 | yes, 734 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 8.53 us, -23304 ppm | 15 | 28.5 us | 563 | 123.5 us | 123.5 us | 0.352 | yes, 720 ppm |
| tt | trimmed +7.5% | 1.075 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.84 us, -21980 ppm | 10 | 19.3 us | 736 | 83.6 us | 83.6 us | 0.238 | yes, 464 ppm |
| tt | trimmed +7.5% | 1.075 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.86 us, -18504 ppm | 11 | 24.4 us | 514 | 125.9 us | 125.9 us | 0.359 | yes, 921 ppm |
| tt | trimmed +7.5% | 1.075 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.50 us, -21262 ppm | 11 | 22.0 us | 653 | 102.8 us | 102.8 us | 0.293 | yes, 913 ppm |
| tt | trimmed +7.5% | 1.075 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 8.50 us, -21262 ppm | 14 | 28.5 us | 465 | 136.1 us | 136.1 us | 0.388 | yes, 987 ppm |
| tt | trimmed +7.5% | 1.075 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.82 us, -19777 ppm | 10 | 19.3 us | 677 | 95.8 us | 95.8 us | 0.273 | yes, 651 ppm |
| tt | trimmed +7.5% | 1.075 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.81 us, -14899 ppm | 11 | 24.3 us | 574 | 117.7 us | 117.7 us | 0.336 | yes, 796 ppm |
| tt | trimmed +7.5% | 1.075 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.45 us, -17095 ppm | 11 | 21.9 us | 639 | 105.2 us | 105.2 us | 0.300 | yes, 533 ppm |
| tt | trimmed +7.5% | 1.075 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 8.45 us, -17095 ppm | 14 | 28.4 us | 373 | 146.7 us | 146.7 us | 0.418 | yes, 564 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 4.12 us, +421844 ppm | 163 | 17.6 us | 2 | 278.3 us | 278.3 us | 0.794 | no, 417244 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 8.50 us, -21197 ppm | 11 | 22.0 us | 739 | 85.5 us | 85.5 us | 0.244 | yes, 524 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 8.55 us, -25415 ppm | 12 | 22.1 us | 797 | 70.4 us | 70.4 us | 0.201 | yes, 383 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 8.58 us, -27520 ppm | 6 | 22.1 us | 14 | 233.9 us | 233.9 us | 0.667 | no, 25111 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 8.47 us, -19167 ppm | 11 | 22.0 us | 671 | 99.6 us | 99.6 us | 0.284 | yes, 788 ppm |
| tt | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 8.42 us, -15027 ppm | 11 | 21.9 us | 559 | 117.4 us | 117.4 us | 0.335 | yes, 763 ppm |
| tt | trimmed +10.0% | 1.100 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.95 us, -30797 ppm | 24 | 19.4 us | 16 | 228.0 us | 228.0 us | 0.650 | no, 26121 ppm |
| tt | trimmed +10.0% | 1.100 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.99 us, -27480 ppm | 15 | 24.5 us | 815 | 67.4 us | 67.4 us | 0.192 | yes, 434 ppm |
| tt | trimmed +10.0% | 1.100 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.60 us, -29510 ppm | 17 | 22.1 us | 758 | 81.1 us | 81.1 us | 0.231 | yes, 774 ppm |
| tt | trimmed +10.0% | 1.100 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 8.60 us, -29510 ppm | 24 | 28.6 us | 906 | 31.2 us | 31.2 us | 0.089 | yes, 435 ppm |
| tt | trimmed +10.0% | 1.100 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.92 us, -28604 ppm | 8 | 19.4 us | 2 | 279.0 us | 279.0 us | 0.796 | no, 21306 ppm |
| tt | trimmed +10.0% | 1.100 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.94 us, -23883 ppm | 12 | 24.4 us | 678 | 100.7 us | 100.7 us | 0.287 | yes, 378 ppm |
| tt | trimmed +10.0% | 1.100 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.58 us, -27456 ppm | 14 | 22.1 us | 777 | 76.1 us | 76.1 us | 0.217 | yes, 272 ppm |
| tt | trimmed +10.0% | 1.100 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 8.58 us, -27456 ppm | 18 | 28.6 us | 821 | 69.3 us | 69.3 us | 0.198 | yes, 342 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.90 us, -26418 ppm | 15 | 19.4 us | 928 | 19.0 us | 19.4 us | 0.055 | yes, 782 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.91 us, -22110 ppm | 11 | 24.4 us | 634 | 108.6 us | 108.6 us | 0.310 | yes, 751 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.55 us, -25415 ppm | 12 | 22.1 us | 773 | 77.1 us | 77.1 us | 0.220 | yes, 907 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 8.55 us, -25415 ppm | 16 | 28.6 us | 746 | 90.4 us | 90.4 us | 0.258 | yes, 275 ppm |
| tt | trimmed +10.0% | 1.100 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.87 us, -24226 ppm | 12 | 19.4 us | 907 | 21.3 us | 21.3 us | 0.061 | yes, 456 ppm |
| tt | trimmed +10.0% | 1.100 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.89 us, -20333 ppm | 11 | 24.4 us | 644 | 106.9 us | 106.9 us | 0.305 | yes, 840 ppm |
| tt | trimmed +10.0% | 1.100 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.50 us, -21261 ppm | 11 | 22.0 us | 615 | 109.2 us | 109.2 us | 0.311 | yes, 768 ppm |
| tt | trimmed +10.0% | 1.100 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 8.50 us, -21261 ppm | 14 | 28.5 us | 477 | 134.7 us | 134.7 us | 0.384 | yes, 849 ppm |
| tt | trimmed +10.0% | 1.100 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 5.84 us, -22041 ppm | 10 | 19.3 us | 727 | 85.7 us | 85.7 us | 0.244 | yes, 635 ppm |
| tt | trimmed +10.0% | 1.100 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 10.84 us, -16730 ppm | 11 | 24.3 us | 621 | 110.5 us | 110.5 us | 0.315 | yes, 797 ppm |
| tt | trimmed +10.0% | 1.100 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.47 us, -19204 ppm | 11 | 22.0 us | 664 | 100.9 us | 100.9 us | 0.288 | yes, 625 ppm |
| tt | trimmed +10.0% | 1.100 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 8.47 us, -19204 ppm | 15 | 28.5 us | 529 | 128.1 us | 128.1 us | 0.365 | yes, 557 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 8.47 us, -19093 ppm | 11 | 22.0 us | 745 | 84.0 us | 84.0 us | 0.240 | yes, 479 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 8.53 us, -23304 ppm | 11 | 22.0 us | 794 | 71.3 us | 71.3 us | 0.203 | yes, 720 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 8.58 us, -27520 ppm | 6 | 22.1 us | 9 | 243.8 us | 243.8 us | 0.695 | no, 23303 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 8.61 us, -29620 ppm | 22 | 22.1 us | 27 | 215.9 us | 215.9 us | 0.616 | no, 32568 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 8.50 us, -21280 ppm | 11 | 22.0 us | 612 | 109.7 us | 109.7 us | 0.313 | yes, 499 ppm |
| tt | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 8.45 us, -17142 ppm | 11 | 21.9 us | 575 | 115.2 us | 115.2 us | 0.329 | yes, 744 ppm |
| ss_cold | none | 0.000 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | none | 0.000 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 23 |  |  |  | too few |
| ss_cold | fixed | 1.060 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29253 ppm | 16 | 19.9 us | 697 | 63.5 us | 63.5 us | 0.153 | yes, 459 ppm |
| ss_cold | fixed | 1.060 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29253 ppm | 29 | 19.9 us | 44 | 221.9 us | 221.9 us | 0.535 | no, 24373 ppm |
| ss_cold | fixed | 1.060 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29253 ppm | 19 | 19.9 us | 417 | 130.5 us | 130.5 us | 0.315 | yes, 577 ppm |
| ss_cold | fixed | 1.060 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27141 ppm | 14 | 19.9 us | 828 | 19.2 us | 19.9 us | 0.048 | yes, 129 ppm |
| ss_cold | fixed | 1.060 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27141 ppm | 22 | 19.9 us | 6 | 283.9 us | 283.9 us | 0.685 | no, 18439 ppm |
| ss_cold | fixed | 1.060 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27141 ppm | 13 | 19.9 us | 877 | 18.8 us | 19.9 us | 0.048 | yes, 131 ppm |
| ss_cold | fixed | 1.060 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22833 ppm | 13 | 19.8 us | 1001 | 16.5 us | 19.8 us | 0.048 | yes, 471 ppm |
| ss_cold | fixed | 1.060 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22833 ppm | 9 | 19.8 us | 261 | 158.6 us | 158.6 us | 0.383 | yes, 471 ppm |
| ss_cold | fixed | 1.060 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22833 ppm | 10 | 19.8 us | 1005 | 16.8 us | 19.8 us | 0.048 | yes, 471 ppm |
| ss_cold | fixed | 1.060 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20719 ppm | 10 | 19.8 us | 919 | 17.3 us | 19.8 us | 0.048 | yes, 821 ppm |
| ss_cold | fixed | 1.060 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20719 ppm | 10 | 19.8 us | 312 | 149.5 us | 149.5 us | 0.361 | yes, 821 ppm |
| ss_cold | fixed | 1.060 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20719 ppm | 8 | 19.8 us | 837 | 18.3 us | 19.8 us | 0.048 | yes, 821 ppm |
| ss_cold | fixed | 1.060 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.26 us, -16417 ppm | 9 | 19.8 us | 817 | 19.3 us | 19.8 us | 0.048 | yes, 874 ppm |
| ss_cold | fixed | 1.060 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 6.26 us, -16417 ppm | 11 | 19.8 us | 408 | 132.0 us | 132.0 us | 0.319 | yes, 874 ppm |
| ss_cold | fixed | 1.060 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.26 us, -16417 ppm | 7 | 19.8 us | 676 | 70.5 us | 70.5 us | 0.170 | yes, 874 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.36 us, -24896 ppm | 12 | 19.9 us | 877 | 17.6 us | 19.9 us | 0.048 | yes, 375 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 6.36 us, -24896 ppm | 11 | 19.9 us | 224 | 165.6 us | 165.6 us | 0.399 | no, 4565 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.36 us, -24896 ppm | 10 | 19.9 us | 927 | 17.9 us | 19.9 us | 0.048 | yes, 631 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 4.04 us, +183231 ppm | 84 | 17.5 us | 16 | 252.9 us | 252.9 us | 0.610 | no, 129720 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 4.04 us, +183231 ppm | 131 | 17.5 us | 3 | 305.9 us | 305.9 us | 0.738 | no, 181753 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 4.04 us, +183231 ppm | 146 | 17.5 us | 4 | 297.0 us | 297.0 us | 0.716 | no, 136279 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 2.37 us, +337557 ppm | 281 | 15.9 us | 1 | 329.5 us | 329.5 us | 0.795 | no, 314969 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 2.37 us, +337557 ppm | 219 | 15.9 us | 2 | 306.5 us | 306.5 us | 0.739 | no, 330568 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 2.37 us, +337557 ppm | 266 | 15.9 us | 2 | 306.8 us | 306.8 us | 0.740 | no, 316725 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 1.05 us, +400926 ppm | 1 | 14.5 us | 2 | 308.0 us | 308.0 us | 0.743 | too few |
| ss_cold | trimmed +0.0% | 1.000 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 1.05 us, +400926 ppm | 1 | 14.5 us | 2 | 308.0 us | 308.0 us | 0.743 | too few |
| ss_cold | trimmed +0.0% | 1.000 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 1.05 us, +400926 ppm | 1 | 14.5 us | 2 | 308.0 us | 308.0 us | 0.743 | too few |
| ss_cold | trimmed +0.0% | 1.000 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 5.44 us, +53316 ppm | 60 | 18.9 us | 13 | 261.0 us | 261.0 us | 0.630 | no, 56585 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 5.44 us, +53316 ppm | 57 | 18.9 us | 9 | 270.4 us | 270.4 us | 0.652 | no, 54915 ppm |
| ss_cold | trimmed +0.0% | 1.000 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 5.44 us, +53316 ppm | 59 | 18.9 us | 10 | 267.0 us | 267.0 us | 0.644 | no, 56092 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27071 ppm | 16 | 19.9 us | 895 | 17.9 us | 19.9 us | 0.048 | yes, 777 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27071 ppm | 9 | 19.9 us | 126 | 187.5 us | 187.5 us | 0.452 | no, 5455 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27071 ppm | 12 | 19.9 us | 945 | 17.9 us | 19.9 us | 0.048 | yes, 826 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22774 ppm | 12 | 19.8 us | 961 | 16.8 us | 19.8 us | 0.048 | yes, 187 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22774 ppm | 10 | 19.8 us | 213 | 167.8 us | 167.8 us | 0.405 | yes, 187 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22774 ppm | 10 | 19.8 us | 994 | 16.9 us | 19.8 us | 0.048 | yes, 187 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20660 ppm | 10 | 19.8 us | 890 | 17.6 us | 19.8 us | 0.048 | yes, 551 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20660 ppm | 11 | 19.8 us | 376 | 137.9 us | 137.9 us | 0.333 | yes, 551 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20660 ppm | 8 | 19.8 us | 798 | 19.3 us | 19.8 us | 0.048 | yes, 551 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.26 us, -16358 ppm | 10 | 19.8 us | 894 | 17.9 us | 19.8 us | 0.048 | yes, 616 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 6.26 us, -16358 ppm | 11 | 19.8 us | 416 | 130.6 us | 130.6 us | 0.315 | yes, 616 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.26 us, -16358 ppm | 7 | 19.8 us | 693 | 64.7 us | 64.7 us | 0.156 | yes, 616 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.21 us, -12061 ppm | 10 | 19.7 us | 852 | 17.4 us | 19.7 us | 0.048 | yes, 832 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 6.21 us, -12061 ppm | 11 | 19.7 us | 400 | 133.4 us | 133.4 us | 0.322 | yes, 832 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.21 us, -12061 ppm | 8 | 19.7 us | 763 | 33.6 us | 33.6 us | 0.081 | yes, 832 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29253 ppm | 17 | 19.9 us | 786 | 19.9 us | 19.9 us | 0.048 | yes, 822 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29253 ppm | 27 | 19.9 us | 34 | 230.4 us | 230.4 us | 0.556 | no, 23365 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29253 ppm | 17 | 19.9 us | 592 | 93.9 us | 93.9 us | 0.227 | yes, 475 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.36 us, -24954 ppm | 12 | 19.9 us | 922 | 17.7 us | 19.9 us | 0.048 | yes, 138 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 6.36 us, -24954 ppm | 11 | 19.9 us | 215 | 167.4 us | 167.4 us | 0.404 | no, 4441 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.36 us, -24954 ppm | 10 | 19.9 us | 888 | 18.4 us | 19.9 us | 0.048 | yes, 290 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22833 ppm | 12 | 19.8 us | 980 | 16.5 us | 19.8 us | 0.048 | yes, 462 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22833 ppm | 10 | 19.8 us | 234 | 163.6 us | 163.6 us | 0.395 | yes, 462 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22833 ppm | 10 | 19.8 us | 992 | 16.9 us | 19.8 us | 0.048 | yes, 462 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.29 us, -18540 ppm | 9 | 19.8 us | 845 | 18.5 us | 19.8 us | 0.048 | yes, 760 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 6.29 us, -18540 ppm | 11 | 19.8 us | 411 | 131.5 us | 131.5 us | 0.317 | yes, 760 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.29 us, -18540 ppm | 8 | 19.8 us | 715 | 56.7 us | 56.7 us | 0.137 | yes, 760 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.26 us, -16417 ppm | 10 | 19.8 us | 882 | 18.0 us | 19.8 us | 0.048 | yes, 874 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 6.26 us, -16417 ppm | 11 | 19.8 us | 405 | 132.5 us | 132.5 us | 0.320 | yes, 874 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.26 us, -16417 ppm | 8 | 19.8 us | 765 | 32.5 us | 32.5 us | 0.078 | yes, 874 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.44 us, -31430 ppm | 42 | 19.9 us | 12 | 264.7 us | 264.7 us | 0.639 | no, 28924 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 6.44 us, -31430 ppm | 34 | 19.9 us | 30 | 233.5 us | 233.5 us | 0.563 | no, 28924 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.44 us, -31430 ppm | 36 | 19.9 us | 17 | 252.1 us | 252.1 us | 0.608 | no, 28924 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27141 ppm | 16 | 19.9 us | 829 | 19.3 us | 19.9 us | 0.048 | yes, 237 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27141 ppm | 25 | 19.9 us | 25 | 239.8 us | 239.8 us | 0.578 | no, 21168 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27141 ppm | 15 | 19.9 us | 679 | 69.6 us | 69.6 us | 0.168 | yes, 95 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.37 us, -25013 ppm | 13 | 19.9 us | 873 | 18.1 us | 19.9 us | 0.048 | yes, 444 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 6.37 us, -25013 ppm | 9 | 19.9 us | 146 | 182.4 us | 182.4 us | 0.440 | no, 3488 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.37 us, -25013 ppm | 11 | 19.9 us | 948 | 17.7 us | 19.9 us | 0.048 | yes, 119 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20718 ppm | 10 | 19.8 us | 922 | 17.3 us | 19.8 us | 0.048 | yes, 821 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20718 ppm | 10 | 19.8 us | 312 | 149.3 us | 149.3 us | 0.360 | yes, 821 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20718 ppm | 8 | 19.8 us | 848 | 18.3 us | 19.8 us | 0.048 | yes, 821 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.29 us, -18600 ppm | 10 | 19.8 us | 852 | 18.8 us | 19.8 us | 0.048 | yes, 912 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 6.29 us, -18600 ppm | 11 | 19.8 us | 362 | 140.3 us | 140.3 us | 0.339 | yes, 912 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.29 us, -18600 ppm | 8 | 19.8 us | 767 | 31.2 us | 31.2 us | 0.075 | yes, 912 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.44 us, -31430 ppm | 56 | 19.9 us | 20 | 246.7 us | 246.7 us | 0.595 | no, 29374 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 6.44 us, -31430 ppm | 35 | 19.9 us | 46 | 220.5 us | 220.5 us | 0.532 | no, 29374 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.44 us, -31430 ppm | 43 | 19.9 us | 31 | 232.9 us | 232.9 us | 0.562 | no, 29374 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29311 ppm | 30 | 19.9 us | 12 | 263.9 us | 263.9 us | 0.637 | no, 26708 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29311 ppm | 32 | 19.9 us | 29 | 234.6 us | 234.6 us | 0.566 | no, 26708 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29311 ppm | 38 | 19.9 us | 10 | 267.7 us | 267.7 us | 0.646 | no, 26708 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27200 ppm | 12 | 19.9 us | 9 | 272.0 us | 272.0 us | 0.656 | no, 23384 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27200 ppm | 29 | 19.9 us | 41 | 224.3 us | 224.3 us | 0.541 | no, 23384 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27200 ppm | 28 | 19.9 us | 5 | 286.6 us | 286.6 us | 0.691 | no, 23384 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22903 ppm | 12 | 19.8 us | 902 | 18.0 us | 19.8 us | 0.048 | yes, 708 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22903 ppm | 10 | 19.8 us | 173 | 176.2 us | 176.2 us | 0.425 | no, 3767 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22903 ppm | 9 | 19.8 us | 888 | 18.5 us | 19.8 us | 0.048 | yes, 383 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20777 ppm | 10 | 19.8 us | 849 | 18.8 us | 19.8 us | 0.048 | yes, 479 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20777 ppm | 11 | 19.8 us | 345 | 143.5 us | 143.5 us | 0.346 | no, 1194 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.31 us, -20777 ppm | 8 | 19.8 us | 766 | 31.8 us | 31.8 us | 0.077 | yes, 457 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.47 us, -33614 ppm | 69 | 20.0 us | 31 | 232.9 us | 232.9 us | 0.562 | no, 34152 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 6.47 us, -33614 ppm | 40 | 20.0 us | 33 | 231.5 us | 231.5 us | 0.558 | no, 34152 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.47 us, -33614 ppm | 53 | 20.0 us | 37 | 227.6 us | 227.6 us | 0.549 | no, 34152 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29311 ppm | 36 | 19.9 us | 23 | 242.0 us | 242.0 us | 0.584 | no, 28282 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29311 ppm | 34 | 19.9 us | 21 | 244.6 us | 244.6 us | 0.590 | no, 28282 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29311 ppm | 46 | 19.9 us | 23 | 242.3 us | 242.3 us | 0.584 | no, 28282 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27199 ppm | 22 | 19.9 us | 17 | 253.3 us | 253.3 us | 0.611 | no, 25734 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27199 ppm | 32 | 19.9 us | 24 | 241.5 us | 241.5 us | 0.583 | no, 25734 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27199 ppm | 38 | 19.9 us | 19 | 248.9 us | 248.9 us | 0.600 | no, 25734 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.37 us, -25071 ppm | 12 | 19.9 us | 15 | 257.6 us | 257.6 us | 0.621 | no, 22959 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 6.37 us, -25071 ppm | 30 | 19.9 us | 27 | 237.2 us | 237.2 us | 0.572 | no, 22959 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.37 us, -25071 ppm | 22 | 19.9 us | 18 | 250.2 us | 250.2 us | 0.604 | no, 22959 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22962 ppm | 6 | 19.8 us | 10 | 267.9 us | 267.9 us | 0.646 | no, 20551 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22962 ppm | 24 | 19.8 us | 9 | 270.2 us | 270.2 us | 0.652 | no, 20551 ppm |
| ss_cold | trimmed +12.5% | 1.125 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.34 us, -22962 ppm | 6 | 19.8 us | 12 | 263.2 us | 263.2 us | 0.635 | no, 20551 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.47 us, -33613 ppm | 60 | 20.0 us | 35 | 229.4 us | 229.4 us | 0.553 | no, 35399 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 6.47 us, -33613 ppm | 42 | 20.0 us | 36 | 228.7 us | 228.7 us | 0.552 | no, 35399 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.47 us, -33613 ppm | 60 | 20.0 us | 29 | 234.9 us | 234.9 us | 0.567 | no, 35399 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.44 us, -31488 ppm | 42 | 19.9 us | 31 | 232.9 us | 232.9 us | 0.562 | no, 32592 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 6.44 us, -31488 ppm | 38 | 19.9 us | 46 | 220.6 us | 220.6 us | 0.532 | no, 32592 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.44 us, -31488 ppm | 56 | 19.9 us | 34 | 230.2 us | 230.2 us | 0.555 | no, 32592 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29369 ppm | 34 | 19.9 us | 28 | 235.9 us | 235.9 us | 0.569 | no, 30705 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29369 ppm | 37 | 19.9 us | 45 | 221.3 us | 221.3 us | 0.534 | no, 30705 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29369 ppm | 48 | 19.9 us | 32 | 232.3 us | 232.3 us | 0.560 | no, 30705 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27258 ppm | 24 | 19.9 us | 22 | 243.9 us | 243.9 us | 0.588 | no, 28491 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27258 ppm | 35 | 19.9 us | 43 | 223.0 us | 223.0 us | 0.538 | no, 28491 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27258 ppm | 36 | 19.9 us | 29 | 235.1 us | 235.1 us | 0.567 | no, 28491 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.37 us, -25142 ppm | 16 | 19.9 us | 20 | 246.5 us | 246.5 us | 0.595 | no, 26726 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 6.37 us, -25142 ppm | 34 | 19.9 us | 39 | 225.6 us | 225.6 us | 0.544 | no, 26726 ppm |
| ss_cold | trimmed +15.0% | 1.150 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.37 us, -25142 ppm | 28 | 19.9 us | 20 | 247.0 us | 247.0 us | 0.596 | no, 26726 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.50 us, -35792 ppm | 26 | 20.0 us | 39 | 225.5 us | 225.5 us | 0.544 | no, 39976 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 6.50 us, -35792 ppm | 46 | 20.0 us | 49 | 218.5 us | 218.5 us | 0.527 | no, 39976 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.50 us, -35792 ppm | 36 | 20.0 us | 41 | 224.3 us | 224.3 us | 0.541 | no, 39976 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.50 us, -35851 ppm | 32 | 20.0 us | 39 | 226.0 us | 226.0 us | 0.545 | no, 40490 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 6.50 us, -35851 ppm | 48 | 20.0 us | 45 | 221.4 us | 221.4 us | 0.534 | no, 40490 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.50 us, -35851 ppm | 38 | 20.0 us | 41 | 223.9 us | 223.9 us | 0.540 | no, 40490 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.47 us, -33730 ppm | 32 | 20.0 us | 38 | 227.0 us | 227.0 us | 0.548 | no, 38472 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 6.47 us, -33730 ppm | 46 | 20.0 us | 43 | 222.9 us | 222.9 us | 0.538 | no, 38472 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.47 us, -33730 ppm | 36 | 20.0 us | 35 | 229.8 us | 229.8 us | 0.554 | no, 38472 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29439 ppm | 18 | 19.9 us | 34 | 230.7 us | 230.7 us | 0.556 | no, 34515 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29439 ppm | 42 | 19.9 us | 40 | 224.6 us | 224.6 us | 0.542 | no, 34515 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.42 us, -29439 ppm | 28 | 19.9 us | 37 | 227.5 us | 227.5 us | 0.549 | no, 34515 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27316 ppm | 16 | 19.9 us | 31 | 233.1 us | 233.1 us | 0.562 | no, 31822 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27316 ppm | 39 | 19.9 us | 46 | 221.0 us | 221.0 us | 0.533 | no, 31822 ppm |
| ss_cold | trimmed +20.0% | 1.200 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.39 us, -27316 ppm | 20 | 19.9 us | 32 | 231.6 us | 231.6 us | 0.559 | no, 31822 ppm |
| ss_cold | trimmed +30.0% | 1.300 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 29 |  |  |  | too few |
| ss_cold | trimmed +30.0% | 1.300 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 29 |  |  |  | too few |
| ss_cold | trimmed +30.0% | 1.300 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 29 |  |  |  | too few |
| ss_cold | trimmed +30.0% | 1.300 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 29 |  |  |  | too few |
| ss_cold | trimmed +30.0% | 1.300 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 29 |  |  |  | too few |
| ss_cold | trimmed +30.0% | 1.300 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 30.7 us | 0 | not by 40 us | 29 |  |  |  | too few |
| ss_cold | trimmed +30.0% | 1.300 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.55 us, -40270 ppm | 2 | 20.1 us | 45 | 221.2 us | 221.2 us | 0.534 | too few |
| ss_cold | trimmed +30.0% | 1.300 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 6.55 us, -40270 ppm | 2 | 20.1 us | 45 | 221.2 us | 221.2 us | 0.534 | too few |
| ss_cold | trimmed +30.0% | 1.300 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.55 us, -40270 ppm | 2 | 20.1 us | 45 | 221.2 us | 221.2 us | 0.534 | too few |
| ss_cold | trimmed +30.0% | 1.300 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.53 us, -38152 ppm | 2 | 20.0 us | 45 | 221.4 us | 221.4 us | 0.534 | too few |
| ss_cold | trimmed +30.0% | 1.300 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 6.53 us, -38152 ppm | 2 | 20.0 us | 45 | 221.4 us | 221.4 us | 0.534 | too few |
| ss_cold | trimmed +30.0% | 1.300 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.53 us, -38152 ppm | 2 | 20.0 us | 45 | 221.4 us | 221.4 us | 0.534 | too few |
| ss_cold | trimmed +30.0% | 1.300 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 6.50 us, -36036 ppm | 2 | 20.0 us | 45 | 221.7 us | 221.7 us | 0.535 | too few |
| ss_cold | trimmed +30.0% | 1.300 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 6.50 us, -36036 ppm | 2 | 20.0 us | 45 | 221.7 us | 221.7 us | 0.535 | too few |
| ss_cold | trimmed +30.0% | 1.300 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 6.50 us, -36036 ppm | 2 | 20.0 us | 45 | 221.7 us | 221.7 us | 0.535 | too few |
| ss_cold | trimmed +2.5% | 1.025 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.70 us, -26560 ppm | 14 | 17.2 us | 826 | 16.7 us | 17.2 us | 0.041 | yes, 652 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.57 us, -27155 ppm | 13 | 22.1 us | 839 | 21.3 us | 22.1 us | 0.053 | yes, 519 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.39 us, -27071 ppm | 15 | 19.9 us | 848 | 18.0 us | 19.9 us | 0.048 | yes, 518 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 6.39 us, -27071 ppm | 20 | 26.4 us | 1176 | 17.9 us | 26.4 us | 0.064 | yes, 777 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.67 us, -24541 ppm | 13 | 17.2 us | 919 | 15.4 us | 17.2 us | 0.041 | yes, 246 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.54 us, -25057 ppm | 15 | 22.0 us | 974 | 18.7 us | 22.0 us | 0.053 | yes, 469 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.34 us, -22774 ppm | 12 | 19.8 us | 802 | 18.4 us | 19.8 us | 0.048 | yes, 166 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 6.34 us, -22774 ppm | 16 | 26.3 us | 1168 | 16.8 us | 26.3 us | 0.064 | yes, 187 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.62 us, -20475 ppm | 11 | 17.1 us | 990 | 14.0 us | 17.1 us | 0.041 | yes, 581 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.49 us, -20798 ppm | 11 | 22.0 us | 861 | 20.3 us | 22.0 us | 0.053 | yes, 470 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.31 us, -20660 ppm | 11 | 19.8 us | 708 | 59.4 us | 59.4 us | 0.143 | yes, 297 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 6.31 us, -20660 ppm | 14 | 26.3 us | 1097 | 17.6 us | 26.3 us | 0.063 | yes, 551 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.57 us, -16390 ppm | 9 | 17.1 us | 921 | 14.7 us | 17.1 us | 0.041 | yes, 645 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.44 us, -16540 ppm | 10 | 21.9 us | 776 | 28.1 us | 28.1 us | 0.068 | yes, 753 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.26 us, -16358 ppm | 11 | 19.8 us | 751 | 40.4 us | 40.4 us | 0.097 | yes, 521 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 6.26 us, -16358 ppm | 13 | 26.3 us | 1019 | 17.9 us | 26.3 us | 0.063 | yes, 616 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 1.10 us, +119356 ppm | 16 | 14.6 us | 16 | 249.7 us | 249.7 us | 0.602 | no, 114567 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.38 us, -12283 ppm | 11 | 21.9 us | 858 | 19.5 us | 21.9 us | 0.053 | yes, 937 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.21 us, -12061 ppm | 12 | 19.7 us | 740 | 45.7 us | 45.7 us | 0.110 | yes, 917 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 6.21 us, -12061 ppm | 14 | 26.2 us | 1040 | 17.4 us | 26.2 us | 0.063 | yes, 832 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 5.97 us, +7679 ppm | 24 | 19.5 us | 110 | 192.0 us | 192.0 us | 0.463 | no, 21129 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 1.85 us, +369401 ppm | 246 | 15.4 us | 2 | 314.7 us | 314.7 us | 0.759 | no, 336851 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 6.34 us, -22833 ppm | 13 | 19.8 us | 991 | 16.5 us | 19.8 us | 0.048 | yes, 586 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 6.39 us, -27201 ppm | 17 | 19.9 us | 722 | 53.9 us | 53.9 us | 0.130 | yes, 294 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 6.23 us, -14206 ppm | 11 | 19.7 us | 950 | 16.6 us | 19.7 us | 0.048 | yes, 684 ppm |
| ss_cold | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 6.18 us, -9923 ppm | 10 | 19.7 us | 793 | 17.8 us | 19.7 us | 0.047 | yes, 616 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.73 us, -28617 ppm | 17 | 17.2 us | 660 | 73.1 us | 73.1 us | 0.176 | yes, 389 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.59 us, -29316 ppm | 16 | 22.1 us | 796 | 21.9 us | 22.1 us | 0.053 | yes, 787 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.42 us, -29253 ppm | 15 | 19.9 us | 801 | 18.6 us | 19.9 us | 0.048 | yes, 961 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 6.42 us, -29253 ppm | 21 | 26.4 us | 1070 | 19.9 us | 26.4 us | 0.064 | yes, 822 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.70 us, -26616 ppm | 14 | 17.2 us | 785 | 17.3 us | 17.3 us | 0.042 | yes, 192 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.54 us, -25057 ppm | 15 | 22.0 us | 901 | 19.2 us | 22.0 us | 0.053 | yes, 737 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.36 us, -24954 ppm | 12 | 19.9 us | 806 | 19.0 us | 19.9 us | 0.048 | yes, 195 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 6.36 us, -24954 ppm | 16 | 26.4 us | 1170 | 17.7 us | 26.4 us | 0.064 | yes, 138 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.65 us, -22530 ppm | 11 | 17.1 us | 911 | 15.3 us | 17.1 us | 0.041 | yes, 458 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.51 us, -22954 ppm | 11 | 22.0 us | 907 | 19.3 us | 22.0 us | 0.053 | yes, 595 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.34 us, -22833 ppm | 11 | 19.8 us | 775 | 26.4 us | 26.4 us | 0.064 | yes, 549 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 6.34 us, -22833 ppm | 16 | 26.3 us | 1182 | 16.5 us | 26.3 us | 0.064 | yes, 462 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.60 us, -18455 ppm | 9 | 17.1 us | 902 | 14.9 us | 17.1 us | 0.041 | yes, 850 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.46 us, -18706 ppm | 10 | 22.0 us | 781 | 25.2 us | 25.2 us | 0.061 | yes, 694 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.29 us, -18540 ppm | 11 | 19.8 us | 698 | 63.0 us | 63.0 us | 0.152 | yes, 722 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 6.29 us, -18540 ppm | 13 | 26.3 us | 962 | 18.5 us | 26.3 us | 0.063 | yes, 760 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.57 us, -16446 ppm | 9 | 17.1 us | 874 | 14.9 us | 17.1 us | 0.041 | yes, 917 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.44 us, -16599 ppm | 10 | 21.9 us | 781 | 25.2 us | 25.2 us | 0.061 | yes, 815 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.26 us, -16417 ppm | 11 | 19.8 us | 672 | 71.8 us | 71.8 us | 0.173 | yes, 966 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 6.26 us, -16417 ppm | 14 | 26.3 us | 1072 | 18.0 us | 26.3 us | 0.063 | yes, 874 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 5.54 us, +44724 ppm | 46 | 19.0 us | 29 | 234.1 us | 234.1 us | 0.565 | no, 43909 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 6.31 us, -20659 ppm | 10 | 19.8 us | 894 | 17.6 us | 19.8 us | 0.048 | yes, 552 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 6.37 us, -25013 ppm | 13 | 19.9 us | 908 | 17.8 us | 19.9 us | 0.048 | yes, 452 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 6.39 us, -27200 ppm | 20 | 19.9 us | 13 | 260.5 us | 260.5 us | 0.628 | no, 25290 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 6.29 us, -18564 ppm | 10 | 19.8 us | 884 | 18.2 us | 19.8 us | 0.048 | yes, 839 ppm |
| ss_cold | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 6.23 us, -14289 ppm | 10 | 19.7 us | 802 | 19.5 us | 19.7 us | 0.048 | yes, 504 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.73 us, -28616 ppm | 23 | 17.2 us | 224 | 163.1 us | 163.1 us | 0.393 | no, 14386 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.59 us, -29316 ppm | 17 | 22.1 us | 671 | 74.4 us | 74.4 us | 0.180 | yes, 649 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.44 us, -31430 ppm | 20 | 19.9 us | 7 | 280.0 us | 280.0 us | 0.675 | no, 26204 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 6.44 us, -31430 ppm | 48 | 26.4 us | 11 | 272.5 us | 272.5 us | 0.657 | no, 28924 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.70 us, -26615 ppm | 16 | 17.2 us | 702 | 59.0 us | 59.0 us | 0.142 | yes, 233 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.57 us, -27213 ppm | 14 | 22.1 us | 823 | 21.5 us | 22.1 us | 0.053 | yes, 45 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.39 us, -27141 ppm | 14 | 19.9 us | 828 | 18.3 us | 19.9 us | 0.048 | yes, 245 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 6.39 us, -27141 ppm | 20 | 26.4 us | 1094 | 19.3 us | 26.4 us | 0.064 | yes, 237 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.67 us, -24596 ppm | 14 | 17.2 us | 862 | 16.2 us | 17.2 us | 0.041 | yes, 324 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.54 us, -25115 ppm | 12 | 22.0 us | 821 | 20.8 us | 22.0 us | 0.053 | yes, 365 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.37 us, -25013 ppm | 12 | 19.9 us | 794 | 18.9 us | 19.9 us | 0.048 | yes, 821 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 6.37 us, -25013 ppm | 16 | 26.4 us | 1041 | 18.1 us | 26.4 us | 0.064 | yes, 444 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.62 us, -20530 ppm | 12 | 17.1 us | 1023 | 13.8 us | 17.1 us | 0.041 | yes, 949 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.49 us, -20857 ppm | 11 | 22.0 us | 832 | 20.1 us | 22.0 us | 0.053 | yes, 803 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.31 us, -20718 ppm | 11 | 19.8 us | 706 | 60.2 us | 60.2 us | 0.145 | yes, 766 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 6.31 us, -20718 ppm | 15 | 26.3 us | 1170 | 17.3 us | 26.3 us | 0.063 | yes, 821 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.60 us, -18511 ppm | 9 | 17.1 us | 854 | 16.1 us | 17.1 us | 0.041 | yes, 489 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.46 us, -18765 ppm | 10 | 22.0 us | 761 | 37.2 us | 37.2 us | 0.090 | yes, 886 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.29 us, -18600 ppm | 11 | 19.8 us | 583 | 96.1 us | 96.1 us | 0.232 | yes, 974 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 6.29 us, -18600 ppm | 13 | 26.3 us | 1012 | 18.8 us | 26.3 us | 0.063 | yes, 912 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 3.65 us, +221490 ppm | 156 | 17.2 us | 4 | 296.8 us | 296.8 us | 0.716 | no, 140466 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 6.34 us, -22832 ppm | 12 | 19.8 us | 964 | 16.7 us | 19.8 us | 0.048 | yes, 463 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 6.39 us, -27200 ppm | 16 | 19.9 us | 12 | 264.2 us | 264.2 us | 0.637 | no, 23833 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 6.42 us, -29371 ppm | 34 | 19.9 us | 27 | 238.2 us | 238.2 us | 0.575 | no, 30707 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 6.31 us, -20742 ppm | 10 | 19.8 us | 875 | 18.0 us | 19.8 us | 0.048 | yes, 418 ppm |
| ss_cold | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 6.26 us, -16464 ppm | 9 | 19.8 us | 708 | 59.4 us | 59.4 us | 0.143 | yes, 515 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.75 us, -30688 ppm | 44 | 17.3 us | 18 | 249.1 us | 249.1 us | 0.601 | no, 28899 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.62 us, -31472 ppm | 60 | 22.1 us | 23 | 245.2 us | 245.2 us | 0.592 | no, 29567 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.44 us, -31430 ppm | 38 | 19.9 us | 17 | 253.3 us | 253.3 us | 0.611 | no, 28979 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 6.44 us, -31430 ppm | 62 | 26.4 us | 17 | 259.2 us | 259.2 us | 0.625 | no, 29374 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.73 us, -28671 ppm | 40 | 17.2 us | 20 | 243.1 us | 243.1 us | 0.587 | no, 26960 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.59 us, -29374 ppm | 18 | 22.1 us | 11 | 268.2 us | 268.2 us | 0.647 | no, 25079 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.42 us, -29311 ppm | 14 | 19.9 us | 10 | 267.6 us | 267.6 us | 0.646 | no, 25154 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 6.42 us, -29311 ppm | 30 | 26.4 us | 12 | 271.2 us | 271.2 us | 0.654 | no, 26708 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.70 us, -26671 ppm | 20 | 17.2 us | 12 | 261.2 us | 261.2 us | 0.630 | no, 23788 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.54 us, -25115 ppm | 13 | 22.0 us | 863 | 20.3 us | 22.0 us | 0.053 | yes, 502 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.39 us, -27200 ppm | 14 | 19.9 us | 780 | 23.6 us | 23.6 us | 0.057 | yes, 331 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 6.39 us, -27200 ppm | 12 | 26.4 us | 6 | 288.9 us | 288.9 us | 0.697 | no, 23384 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.65 us, -22585 ppm | 12 | 17.1 us | 804 | 16.9 us | 17.1 us | 0.041 | yes, 762 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.52 us, -23022 ppm | 11 | 22.0 us | 853 | 19.9 us | 22.0 us | 0.053 | yes, 360 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.34 us, -22903 ppm | 11 | 19.8 us | 641 | 81.2 us | 81.2 us | 0.196 | yes, 974 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 6.34 us, -22903 ppm | 16 | 26.3 us | 1151 | 18.0 us | 26.3 us | 0.064 | yes, 708 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 3.62 us, -20585 ppm | 10 | 17.1 us | 805 | 16.4 us | 17.1 us | 0.041 | yes, 448 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 8.49 us, -20915 ppm | 11 | 22.0 us | 841 | 20.2 us | 22.0 us | 0.053 | yes, 557 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 6.31 us, -20777 ppm | 11 | 19.8 us | 603 | 91.2 us | 91.2 us | 0.220 | yes, 438 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 6.31 us, -20777 ppm | 13 | 26.3 us | 955 | 18.8 us | 26.3 us | 0.063 | yes, 479 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 6.31 us, -20658 ppm | 10 | 19.8 us | 903 | 17.5 us | 19.8 us | 0.048 | yes, 553 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 6.37 us, -25012 ppm | 13 | 19.9 us | 917 | 17.9 us | 19.9 us | 0.048 | yes, 445 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 6.42 us, -29370 ppm | 42 | 19.9 us | 24 | 241.8 us | 241.8 us | 0.583 | no, 29128 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 6.45 us, -31559 ppm | 36 | 19.9 us | 33 | 231.5 us | 231.5 us | 0.559 | no, 34026 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 6.34 us, -22915 ppm | 11 | 19.8 us | 843 | 18.9 us | 19.8 us | 0.048 | yes, 905 ppm |
| ss_cold | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 6.29 us, -18647 ppm | 10 | 19.8 us | 823 | 19.3 us | 19.8 us | 0.048 | yes, 590 ppm |
| ff_hot | none | 0.000 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | none | 0.000 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | none, clamp at 18.0 us | 0 | 31.5 us | 30 | I_ss not known |  |  | too few |
| ff_hot | fixed | 1.043 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24609 ppm | 12 | 22.4 us | 666 | I_ss not known |  |  | yes, 391 ppm |
| ff_hot | fixed | 1.043 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24609 ppm | 16 | 22.4 us | 280 | I_ss not known |  |  | yes, 391 ppm |
| ff_hot | fixed | 1.043 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24609 ppm | 10 | 22.4 us | 607 | I_ss not known |  |  | yes, 391 ppm |
| ff_hot | fixed | 1.043 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22643 ppm | 12 | 22.4 us | 643 | I_ss not known |  |  | yes, 327 ppm |
| ff_hot | fixed | 1.043 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22643 ppm | 16 | 22.4 us | 300 | I_ss not known |  |  | yes, 327 ppm |
| ff_hot | fixed | 1.043 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22643 ppm | 10 | 22.4 us | 613 | I_ss not known |  |  | yes, 327 ppm |
| ff_hot | fixed | 1.043 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20671 ppm | 12 | 22.4 us | 610 | I_ss not known |  |  | yes, 653 ppm |
| ff_hot | fixed | 1.043 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20671 ppm | 17 | 22.4 us | 319 | I_ss not known |  |  | yes, 653 ppm |
| ff_hot | fixed | 1.043 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20671 ppm | 9 | 22.4 us | 497 | I_ss not known |  |  | yes, 653 ppm |
| ff_hot | fixed | 1.043 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.84 us, -16659 ppm | 12 | 22.3 us | 595 | I_ss not known |  |  | yes, 888 ppm |
| ff_hot | fixed | 1.043 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.84 us, -16659 ppm | 16 | 22.3 us | 276 | I_ss not known |  |  | yes, 888 ppm |
| ff_hot | fixed | 1.043 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.84 us, -16659 ppm | 10 | 22.3 us | 634 | I_ss not known |  |  | yes, 888 ppm |
| ff_hot | fixed | 1.043 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.79 us, -12638 ppm | 13 | 22.3 us | 612 | I_ss not known |  |  | yes, 786 ppm |
| ff_hot | fixed | 1.043 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.79 us, -12638 ppm | 16 | 22.3 us | 235 | I_ss not known |  |  | no, 1437 ppm |
| ff_hot | fixed | 1.043 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.79 us, -12638 ppm | 10 | 22.3 us | 591 | I_ss not known |  |  | yes, 786 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 4.04 us, +517431 ppm | 119 | 17.5 us | 2 | I_ss not known |  |  | no, 494325 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 4.04 us, +517431 ppm | 94 | 17.5 us | 2 | I_ss not known |  |  | no, 500709 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 4.04 us, +517431 ppm | 104 | 17.5 us | 2 | I_ss not known |  |  | no, 494312 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 3.07 us, +672876 ppm | 69 | 16.6 us | 1 | I_ss not known |  |  | no, 678694 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 3.07 us, +672876 ppm | 90 | 16.6 us | 1 | I_ss not known |  |  | no, 684384 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 3.07 us, +672876 ppm | 78 | 16.6 us | 1 | I_ss not known |  |  | no, 680662 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 2.08 us, +834480 ppm | 50 | 15.6 us | 1 | I_ss not known |  |  | no, 853091 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 2.08 us, +834480 ppm | 71 | 15.6 us | 1 | I_ss not known |  |  | no, 856974 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 2.08 us, +834480 ppm | 45 | 15.6 us | 1 | I_ss not known |  |  | no, 855413 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.00 us, +52189 ppm | 74 | 21.5 us | 11 | I_ss not known |  |  | no, 62504 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.00 us, +52189 ppm | 62 | 21.5 us | 7 | I_ss not known |  |  | no, 60013 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.00 us, +52189 ppm | 69 | 21.5 us | 16 | I_ss not known |  |  | no, 62504 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.05 us, +47798 ppm | 69 | 21.5 us | 20 | I_ss not known |  |  | no, 59699 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.05 us, +47798 ppm | 59 | 21.5 us | 7 | I_ss not known |  |  | no, 57420 ppm |
| ff_hot | trimmed +0.0% | 1.000 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.05 us, +47798 ppm | 64 | 21.5 us | 6 | I_ss not known |  |  | no, 59699 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24609 ppm | 12 | 22.4 us | 627 | I_ss not known |  |  | yes, 359 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24609 ppm | 17 | 22.4 us | 309 | I_ss not known |  |  | yes, 359 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24609 ppm | 9 | 22.4 us | 509 | I_ss not known |  |  | yes, 359 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.89 us, -20607 ppm | 12 | 22.4 us | 617 | I_ss not known |  |  | yes, 439 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.89 us, -20607 ppm | 17 | 22.4 us | 313 | I_ss not known |  |  | yes, 439 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.89 us, -20607 ppm | 10 | 22.4 us | 614 | I_ss not known |  |  | yes, 439 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.87 us, -18636 ppm | 12 | 22.4 us | 555 | I_ss not known |  |  | yes, 768 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.87 us, -18636 ppm | 17 | 22.4 us | 326 | I_ss not known |  |  | yes, 768 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.87 us, -18636 ppm | 9 | 22.4 us | 560 | I_ss not known |  |  | yes, 768 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.82 us, -14619 ppm | 12 | 22.3 us | 497 | I_ss not known |  |  | yes, 926 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.82 us, -14619 ppm | 16 | 22.3 us | 255 | I_ss not known |  |  | yes, 926 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.82 us, -14619 ppm | 10 | 22.3 us | 647 | I_ss not known |  |  | yes, 926 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.76 us, -10593 ppm | 13 | 22.3 us | 540 | I_ss not known |  |  | yes, 946 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.76 us, -10593 ppm | 15 | 22.3 us | 277 | I_ss not known |  |  | no, 1494 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.76 us, -10593 ppm | 10 | 22.3 us | 637 | I_ss not known |  |  | yes, 946 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.97 us, -26640 ppm | 12 | 22.5 us | 585 | I_ss not known |  |  | yes, 444 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 8.97 us, -26640 ppm | 16 | 22.5 us | 253 | I_ss not known |  |  | yes, 444 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.97 us, -26640 ppm | 10 | 22.5 us | 655 | I_ss not known |  |  | yes, 444 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24665 ppm | 12 | 22.4 us | 600 | I_ss not known |  |  | yes, 487 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24665 ppm | 16 | 22.4 us | 278 | I_ss not known |  |  | yes, 487 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24665 ppm | 9 | 22.4 us | 522 | I_ss not known |  |  | yes, 487 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20671 ppm | 12 | 22.4 us | 610 | I_ss not known |  |  | yes, 653 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20671 ppm | 17 | 22.4 us | 320 | I_ss not known |  |  | yes, 653 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20671 ppm | 9 | 22.4 us | 544 | I_ss not known |  |  | yes, 653 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.84 us, -16659 ppm | 12 | 22.3 us | 596 | I_ss not known |  |  | yes, 888 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.84 us, -16659 ppm | 16 | 22.3 us | 276 | I_ss not known |  |  | yes, 888 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.84 us, -16659 ppm | 10 | 22.3 us | 607 | I_ss not known |  |  | yes, 888 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.82 us, -14676 ppm | 12 | 22.3 us | 540 | I_ss not known |  |  | yes, 753 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.82 us, -14676 ppm | 17 | 22.3 us | 290 | I_ss not known |  |  | no, 1150 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.82 us, -14676 ppm | 9 | 22.3 us | 477 | I_ss not known |  |  | yes, 753 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28665 ppm | 14 | 22.5 us | 754 | I_ss not known |  |  | yes, 627 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28665 ppm | 15 | 22.5 us | 227 | I_ss not known |  |  | yes, 627 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28665 ppm | 11 | 22.5 us | 848 | I_ss not known |  |  | yes, 627 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24673 ppm | 12 | 22.4 us | 629 | I_ss not known |  |  | yes, 473 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24673 ppm | 16 | 22.4 us | 281 | I_ss not known |  |  | yes, 473 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24673 ppm | 9 | 22.4 us | 611 | I_ss not known |  |  | yes, 473 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22699 ppm | 11 | 22.4 us | 565 | I_ss not known |  |  | yes, 798 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22699 ppm | 17 | 22.4 us | 310 | I_ss not known |  |  | yes, 798 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22699 ppm | 9 | 22.4 us | 541 | I_ss not known |  |  | yes, 798 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.87 us, -18692 ppm | 12 | 22.4 us | 592 | I_ss not known |  |  | yes, 527 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.87 us, -18692 ppm | 16 | 22.4 us | 276 | I_ss not known |  |  | no, 1018 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.87 us, -18692 ppm | 10 | 22.4 us | 615 | I_ss not known |  |  | yes, 527 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.84 us, -16715 ppm | 11 | 22.3 us | 428 | I_ss not known |  |  | yes, 677 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.84 us, -16715 ppm | 17 | 22.3 us | 294 | I_ss not known |  |  | no, 1270 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.84 us, -16715 ppm | 9 | 22.3 us | 532 | I_ss not known |  |  | yes, 677 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28665 ppm | 14 | 22.5 us | 689 | I_ss not known |  |  | yes, 747 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28665 ppm | 14 | 22.5 us | 117 | I_ss not known |  |  | yes, 747 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28665 ppm | 12 | 22.5 us | 940 | I_ss not known |  |  | yes, 747 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.97 us, -26696 ppm | 12 | 22.5 us | 595 | I_ss not known |  |  | yes, 575 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 8.97 us, -26696 ppm | 16 | 22.5 us | 241 | I_ss not known |  |  | yes, 575 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.97 us, -26696 ppm | 10 | 22.5 us | 684 | I_ss not known |  |  | yes, 575 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24728 ppm | 11 | 22.4 us | 491 | I_ss not known |  |  | yes, 948 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24728 ppm | 17 | 22.4 us | 292 | I_ss not known |  |  | yes, 948 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24728 ppm | 9 | 22.4 us | 540 | I_ss not known |  |  | yes, 948 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20727 ppm | 11 | 22.4 us | 439 | I_ss not known |  |  | yes, 906 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20727 ppm | 17 | 22.4 us | 307 | I_ss not known |  |  | yes, 906 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20727 ppm | 9 | 22.4 us | 493 | I_ss not known |  |  | yes, 906 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.87 us, -18748 ppm | 11 | 22.4 us | 535 | I_ss not known |  |  | yes, 746 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.87 us, -18748 ppm | 17 | 22.4 us | 294 | I_ss not known |  |  | no, 1239 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.87 us, -18748 ppm | 9 | 22.4 us | 387 | I_ss not known |  |  | yes, 746 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.03 us, -30683 ppm | 10 | 22.5 us | 14 | I_ss not known |  |  | no, 26639 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 9.03 us, -30683 ppm | 36 | 22.5 us | 25 | I_ss not known |  |  | no, 26639 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.03 us, -30683 ppm | 18 | 22.5 us | 15 | I_ss not known |  |  | no, 26639 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28720 ppm | 4 | 22.5 us | 6 | I_ss not known |  |  | too few |
| ff_hot | trimmed +12.5% | 1.125 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28720 ppm | 4 | 22.5 us | 6 | I_ss not known |  |  | too few |
| ff_hot | trimmed +12.5% | 1.125 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28720 ppm | 4 | 22.5 us | 6 | I_ss not known |  |  | too few |
| ff_hot | trimmed +12.5% | 1.125 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24728 ppm | 12 | 22.4 us | 656 | I_ss not known |  |  | yes, 809 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24728 ppm | 16 | 22.4 us | 261 | I_ss not known |  |  | yes, 809 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24728 ppm | 10 | 22.4 us | 641 | I_ss not known |  |  | yes, 809 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22754 ppm | 12 | 22.4 us | 674 | I_ss not known |  |  | yes, 443 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22754 ppm | 17 | 22.4 us | 295 | I_ss not known |  |  | no, 1044 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22754 ppm | 9 | 22.4 us | 457 | I_ss not known |  |  | yes, 307 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20782 ppm | 11 | 22.4 us | 494 | I_ss not known |  |  | yes, 679 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20782 ppm | 17 | 22.4 us | 293 | I_ss not known |  |  | no, 1370 ppm |
| ff_hot | trimmed +12.5% | 1.125 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.90 us, -20782 ppm | 9 | 22.4 us | 364 | I_ss not known |  |  | yes, 679 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.03 us, -30683 ppm | 14 | 22.5 us | 23 | I_ss not known |  |  | no, 30973 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 9.03 us, -30683 ppm | 41 | 22.5 us | 37 | I_ss not known |  |  | no, 30973 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.03 us, -30683 ppm | 20 | 22.5 us | 21 | I_ss not known |  |  | no, 30973 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28720 ppm | 4 | 22.5 us | 17 | I_ss not known |  |  | too few |
| ff_hot | trimmed +15.0% | 1.150 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28720 ppm | 4 | 22.5 us | 17 | I_ss not known |  |  | too few |
| ff_hot | trimmed +15.0% | 1.150 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28720 ppm | 4 | 22.5 us | 17 | I_ss not known |  |  | too few |
| ff_hot | trimmed +15.0% | 1.150 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.98 us, -26751 ppm | 12 | 22.5 us | 629 | I_ss not known |  |  | yes, 390 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 8.98 us, -26751 ppm | 16 | 22.5 us | 242 | I_ss not known |  |  | no, 1132 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.98 us, -26751 ppm | 10 | 22.5 us | 700 | I_ss not known |  |  | yes, 390 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24784 ppm | 11 | 22.4 us | 518 | I_ss not known |  |  | yes, 580 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24784 ppm | 16 | 22.4 us | 260 | I_ss not known |  |  | no, 1280 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.95 us, -24784 ppm | 9 | 22.4 us | 557 | I_ss not known |  |  | yes, 495 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22810 ppm | 11 | 22.4 us | 430 | I_ss not known |  |  | yes, 764 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22810 ppm | 17 | 22.4 us | 280 | I_ss not known |  |  | no, 1354 ppm |
| ff_hot | trimmed +15.0% | 1.150 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.92 us, -22810 ppm | 9 | 22.4 us | 378 | I_ss not known |  |  | yes, 764 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.08 us, -34609 ppm | 26 | 22.6 us | 38 | I_ss not known |  |  | no, 40415 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 9.08 us, -34609 ppm | 50 | 22.6 us | 44 | I_ss not known |  |  | no, 40415 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.08 us, -34609 ppm | 30 | 22.6 us | 39 | I_ss not known |  |  | no, 40415 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.06 us, -32705 ppm | 16 | 22.6 us | 36 | I_ss not known |  |  | no, 39218 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 9.06 us, -32705 ppm | 49 | 22.6 us | 47 | I_ss not known |  |  | no, 39218 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.06 us, -32705 ppm | 22 | 22.6 us | 37 | I_ss not known |  |  | no, 39218 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.03 us, -30793 ppm | 12 | 22.5 us | 34 | I_ss not known |  |  | no, 38212 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 9.03 us, -30793 ppm | 48 | 22.5 us | 32 | I_ss not known |  |  | no, 38212 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.03 us, -30793 ppm | 16 | 22.5 us | 36 | I_ss not known |  |  | no, 38212 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28830 ppm | 6 | 22.5 us | 31 | I_ss not known |  |  | no, 36395 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28830 ppm | 20 | 22.5 us | 40 | I_ss not known |  |  | no, 36395 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.00 us, -28830 ppm | 8 | 22.5 us | 29 | I_ss not known |  |  | no, 36395 ppm |
| ff_hot | trimmed +20.0% | 1.200 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 8.98 us, -26862 ppm | 4 | 22.5 us | 29 | I_ss not known |  |  | too few |
| ff_hot | trimmed +20.0% | 1.200 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 8.98 us, -26862 ppm | 4 | 22.5 us | 29 | I_ss not known |  |  | too few |
| ff_hot | trimmed +20.0% | 1.200 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 8.98 us, -26862 ppm | 4 | 22.5 us | 29 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 90 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.14 us, -38526 ppm | 2 | 22.6 us | 48 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 90 | hold | 1 | as built | +0 | 0 | 13.5 | 9.14 us, -38526 ppm | 2 | 22.6 us | 48 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 90 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.14 us, -38526 ppm | 2 | 22.6 us | 48 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 100 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.11 us, -36627 ppm | 2 | 22.6 us | 48 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 100 | hold | 1 | as built | +0 | 0 | 13.5 | 9.11 us, -36627 ppm | 2 | 22.6 us | 48 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 100 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.11 us, -36627 ppm | 2 | 22.6 us | 48 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 110 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.08 us, -34723 ppm | 2 | 22.6 us | 47 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 110 | hold | 1 | as built | +0 | 0 | 13.5 | 9.08 us, -34723 ppm | 2 | 22.6 us | 47 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 110 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.08 us, -34723 ppm | 2 | 22.6 us | 47 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 120 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.08 us, -34776 ppm | 2 | 22.6 us | 47 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 120 | hold | 1 | as built | +0 | 0 | 13.5 | 9.08 us, -34776 ppm | 2 | 22.6 us | 47 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 120 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.08 us, -34776 ppm | 2 | 22.6 us | 47 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 130 | fine rate | 1 | as built | +0 | 0 | 13.5 | 9.06 us, -32873 ppm | 2 | 22.6 us | 47 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 130 | hold | 1 | as built | +0 | 0 | 13.5 | 9.06 us, -32873 ppm | 2 | 22.6 us | 47 | I_ss not known |  |  | too few |
| ff_hot | trimmed +30.0% | 1.300 | 130 | half rate | 1 | as built | +0 | 0 | 13.5 | 9.06 us, -32873 ppm | 2 | 22.6 us | 47 | I_ss not known |  |  | too few |
| ff_hot | trimmed +2.5% | 1.025 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.33 us, -26589 ppm | 12 | 19.8 us | 768 | I_ss not known |  |  | yes, 231 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.54 us, -20845 ppm | 12 | 25.0 us | 530 | I_ss not known |  |  | yes, 134 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.95 us, -24609 ppm | 11 | 22.4 us | 707 | I_ss not known |  |  | yes, 241 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 8.95 us, -24609 ppm | 20 | 28.9 us | 421 | I_ss not known |  |  | yes, 359 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.31 us, -24266 ppm | 11 | 19.8 us | 722 | I_ss not known |  |  | yes, 628 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 7.35 us, +333708 ppm | 313 | 20.8 us | 3 | I_ss not known |  |  | no, 315477 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.89 us, -20607 ppm | 11 | 22.4 us | 678 | I_ss not known |  |  | yes, 279 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 8.89 us, -20607 ppm | 17 | 28.9 us | 382 | I_ss not known |  |  | yes, 439 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.26 us, -19527 ppm | 11 | 19.8 us | 630 | I_ss not known |  |  | yes, 645 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 5.89 us, +521875 ppm | 73 | 19.4 us | 2 | I_ss not known |  |  | no, 494544 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.87 us, -18636 ppm | 11 | 22.4 us | 710 | I_ss not known |  |  | yes, 680 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 8.87 us, -18636 ppm | 19 | 28.9 us | 324 | I_ss not known |  |  | yes, 768 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.23 us, -17194 ppm | 12 | 19.7 us | 738 | I_ss not known |  |  | yes, 916 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 4.92 us, +668982 ppm | 67 | 18.4 us | 1 | I_ss not known |  |  | no, 662204 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.82 us, -14619 ppm | 12 | 22.3 us | 729 | I_ss not known |  |  | yes, 950 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 8.82 us, -14619 ppm | 22 | 28.8 us | 353 | I_ss not known |  |  | yes, 926 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.18 us, -12457 ppm | 12 | 19.7 us | 641 | I_ss not known |  |  | yes, 872 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 4.14 us, +801948 ppm | 55 | 17.6 us | 1 | I_ss not known |  |  | no, 820043 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.76 us, -10593 ppm | 12 | 22.3 us | 628 | I_ss not known |  |  | yes, 854 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 8.76 us, -10593 ppm | 19 | 28.8 us | 343 | I_ss not known |  |  | yes, 946 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 8.40 us, +18351 ppm | 41 | 21.9 us | 82 | I_ss not known |  |  | no, 32700 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 2.27 us, +805993 ppm | 55 | 15.8 us | 1 | I_ss not known |  |  | no, 813458 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 8.90 us, -20663 ppm | 12 | 22.4 us | 607 | I_ss not known |  |  | yes, 664 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 8.92 us, -22699 ppm | 11 | 22.4 us | 559 | I_ss not known |  |  | yes, 798 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 8.79 us, -12597 ppm | 13 | 22.3 us | 572 | I_ss not known |  |  | yes, 732 ppm |
| ff_hot | trimmed +2.5% | 1.025 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 8.74 us, -8591 ppm | 13 | 22.2 us | 496 | I_ss not known |  |  | yes, 962 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.36 us, -28986 ppm | 15 | 19.9 us | 855 | I_ss not known |  |  | yes, 370 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.57 us, -22413 ppm | 12 | 25.1 us | 444 | I_ss not known |  |  | yes, 321 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.97 us, -26640 ppm | 12 | 22.5 us | 764 | I_ss not known |  |  | yes, 348 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 8.97 us, -26640 ppm | 16 | 29.0 us | 364 | I_ss not known |  |  | yes, 444 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.33 us, -26659 ppm | 12 | 19.8 us | 794 | I_ss not known |  |  | yes, 657 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.51 us, -19318 ppm | 12 | 25.0 us | 516 | I_ss not known |  |  | yes, 491 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.95 us, -24665 ppm | 11 | 22.4 us | 662 | I_ss not known |  |  | yes, 639 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 8.95 us, -24665 ppm | 19 | 28.9 us | 348 | I_ss not known |  |  | yes, 487 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.31 us, -24325 ppm | 11 | 19.8 us | 669 | I_ss not known |  |  | yes, 962 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.46 us, -16208 ppm | 12 | 25.0 us | 514 | I_ss not known |  |  | yes, 707 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.90 us, -20671 ppm | 11 | 22.4 us | 704 | I_ss not known |  |  | yes, 588 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 8.90 us, -20671 ppm | 19 | 28.9 us | 378 | I_ss not known |  |  | yes, 653 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.26 us, -19598 ppm | 11 | 19.8 us | 653 | I_ss not known |  |  | yes, 960 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.41 us, -13094 ppm | 12 | 24.9 us | 467 | I_ss not known |  |  | yes, 910 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.84 us, -16659 ppm | 11 | 22.3 us | 645 | I_ss not known |  |  | yes, 842 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 8.84 us, -16659 ppm | 17 | 28.8 us | 408 | I_ss not known |  |  | yes, 888 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.23 us, -17265 ppm | 11 | 19.7 us | 626 | I_ss not known |  |  | yes, 822 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.36 us, -9965 ppm | 13 | 24.9 us | 484 | I_ss not known |  |  | yes, 976 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.82 us, -14676 ppm | 11 | 22.3 us | 551 | I_ss not known |  |  | yes, 686 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 8.82 us, -14676 ppm | 16 | 28.8 us | 344 | I_ss not known |  |  | yes, 753 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 8.07 us, +45749 ppm | 65 | 21.6 us | 32 | I_ss not known |  |  | no, 53927 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 8.87 us, -18636 ppm | 12 | 22.4 us | 558 | I_ss not known |  |  | yes, 768 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 8.92 us, -22699 ppm | 11 | 22.4 us | 562 | I_ss not known |  |  | yes, 798 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 8.95 us, -24728 ppm | 11 | 22.4 us | 566 | I_ss not known |  |  | yes, 363 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 8.84 us, -16675 ppm | 11 | 22.3 us | 442 | I_ss not known |  |  | yes, 616 ppm |
| ff_hot | trimmed +5.0% | 1.050 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 8.77 us, -10634 ppm | 14 | 22.3 us | 403 | I_ss not known |  |  | yes, 743 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.39 us, -31375 ppm | 16 | 19.9 us | 771 | I_ss not known |  |  | yes, 303 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.57 us, -22413 ppm | 12 | 25.1 us | 598 | I_ss not known |  |  | yes, 149 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 9.00 us, -28665 ppm | 14 | 22.5 us | 843 | I_ss not known |  |  | yes, 236 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 9.00 us, -28665 ppm | 18 | 29.0 us | 570 | I_ss not known |  |  | yes, 627 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.33 us, -26659 ppm | 12 | 19.8 us | 734 | I_ss not known |  |  | yes, 726 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.54 us, -20891 ppm | 11 | 25.0 us | 398 | I_ss not known |  |  | yes, 673 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.95 us, -24673 ppm | 11 | 22.4 us | 743 | I_ss not known |  |  | yes, 512 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 8.95 us, -24673 ppm | 19 | 28.9 us | 378 | I_ss not known |  |  | yes, 473 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.31 us, -24324 ppm | 11 | 19.8 us | 647 | I_ss not known |  |  | yes, 835 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.49 us, -17786 ppm | 12 | 25.0 us | 497 | I_ss not known |  |  | yes, 879 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.92 us, -22699 ppm | 11 | 22.4 us | 795 | I_ss not known |  |  | yes, 706 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 8.92 us, -22699 ppm | 18 | 28.9 us | 362 | I_ss not known |  |  | yes, 798 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.28 us, -21994 ppm | 11 | 19.8 us | 624 | I_ss not known |  |  | yes, 448 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.46 us, -16255 ppm | 12 | 25.0 us | 485 | I_ss not known |  |  | yes, 582 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.87 us, -18692 ppm | 11 | 22.4 us | 669 | I_ss not known |  |  | yes, 880 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 8.87 us, -18692 ppm | 20 | 28.9 us | 424 | I_ss not known |  |  | yes, 527 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.26 us, -19669 ppm | 11 | 19.8 us | 569 | I_ss not known |  |  | yes, 669 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.41 us, -13136 ppm | 13 | 24.9 us | 523 | I_ss not known |  |  | yes, 752 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.84 us, -16715 ppm | 11 | 22.3 us | 629 | I_ss not known |  |  | yes, 667 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 8.84 us, -16715 ppm | 17 | 28.8 us | 199 | I_ss not known |  |  | yes, 677 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 4.77 us, +411889 ppm | 243 | 18.3 us | 3 | I_ss not known |  |  | no, 299911 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 8.90 us, -20671 ppm | 12 | 22.4 us | 613 | I_ss not known |  |  | yes, 650 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 8.95 us, -24728 ppm | 11 | 22.4 us | 453 | I_ss not known |  |  | yes, 947 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 8.98 us, -26751 ppm | 12 | 22.5 us | 608 | I_ss not known |  |  | yes, 390 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 8.87 us, -18708 ppm | 12 | 22.4 us | 631 | I_ss not known |  |  | yes, 551 ppm |
| ff_hot | trimmed +7.5% | 1.075 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 8.82 us, -14716 ppm | 11 | 22.3 us | 397 | I_ss not known |  |  | yes, 831 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 90 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.39 us, -31375 ppm | 12 | 19.9 us | 10 | I_ss not known |  |  | no, 25919 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 90 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.59 us, -23981 ppm | 12 | 25.1 us | 481 | I_ss not known |  |  | yes, 322 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 90 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 9.00 us, -28665 ppm | 16 | 22.5 us | 825 | I_ss not known |  |  | yes, 634 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 90 | fine rate | 1 | as built | +0 | 0 | 20 | 9.00 us, -28665 ppm | 19 | 29.0 us | 461 | I_ss not known |  |  | yes, 747 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 100 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.36 us, -29055 ppm | 15 | 19.9 us | 855 | I_ss not known |  |  | yes, 349 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 100 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.57 us, -22459 ppm | 11 | 25.1 us | 347 | I_ss not known |  |  | yes, 846 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 100 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.97 us, -26696 ppm | 13 | 22.5 us | 833 | I_ss not known |  |  | yes, 683 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 100 | fine rate | 1 | as built | +0 | 0 | 20 | 8.97 us, -26696 ppm | 20 | 29.0 us | 379 | I_ss not known |  |  | yes, 575 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.34 us, -26717 ppm | 12 | 19.8 us | 745 | I_ss not known |  |  | yes, 488 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.52 us, -19359 ppm | 12 | 25.0 us | 485 | I_ss not known |  |  | yes, 461 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.95 us, -24728 ppm | 12 | 22.4 us | 774 | I_ss not known |  |  | yes, 896 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 0 | 20 | 8.95 us, -24728 ppm | 18 | 28.9 us | 304 | I_ss not known |  |  | yes, 948 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 120 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.31 us, -24395 ppm | 11 | 19.8 us | 742 | I_ss not known |  |  | yes, 501 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 120 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.49 us, -17833 ppm | 12 | 25.0 us | 513 | I_ss not known |  |  | yes, 660 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 120 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.90 us, -20727 ppm | 11 | 22.4 us | 613 | I_ss not known |  |  | yes, 971 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 120 | fine rate | 1 | as built | +0 | 0 | 20 | 8.90 us, -20727 ppm | 22 | 28.9 us | 312 | I_ss not known |  |  | yes, 906 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 130 | fine rate | 0.8 | as built | +0 | 0 | 13.5 | 6.28 us, -22065 ppm | 11 | 19.8 us | 588 | I_ss not known |  |  | yes, 745 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 130 | fine rate | 1.2 | as built | +0 | 0 | 13.5 | 11.44 us, -14718 ppm | 12 | 24.9 us | 434 | I_ss not known |  |  | yes, 672 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 130 | fine rate | 1 | 1 MHz/us | +0 | 0 | 13.5 | 8.87 us, -18748 ppm | 11 | 22.4 us | 644 | I_ss not known |  |  | yes, 662 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 130 | fine rate | 1 | as built | +0 | 0 | 20 | 8.87 us, -18748 ppm | 18 | 28.9 us | 311 | I_ss not known |  |  | yes, 746 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | -5 | 0 | 13.5 | 8.90 us, -20671 ppm | 12 | 22.4 us | 617 | I_ss not known |  |  | yes, 656 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | -2 | 0 | 13.5 | 8.92 us, -22699 ppm | 11 | 22.4 us | 567 | I_ss not known |  |  | yes, 798 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +2 | 0 | 13.5 | 8.95 us, -24728 ppm | 12 | 22.4 us | 653 | I_ss not known |  |  | yes, 809 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +5 | 0 | 13.5 | 8.98 us, -26751 ppm | 12 | 22.5 us | 614 | I_ss not known |  |  | yes, 417 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 1 | 13.5 | 8.90 us, -20743 ppm | 12 | 22.4 us | 564 | I_ss not known |  |  | yes, 490 ppm |
| ff_hot | trimmed +10.0% | 1.100 | 110 | fine rate | 1 | as built | +0 | 2 | 13.5 | 8.84 us, -16755 ppm | 11 | 22.3 us | 436 | I_ss not known |  |  | yes, 889 ppm |
