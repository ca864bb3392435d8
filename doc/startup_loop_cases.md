<!-- written by scripts/loop_first_look.py; do not edit -->

| corner | cancellation | C_c over the null | sampling phase | after four reversals | ring | offset, mV | first detection | reversals | ready after en | current at ready, uA | 0.9 I_ss | lock, error | least ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | none | 0.00 | 90 | fine rate | 1 | +0 | none | 0 | not by 30 us | 55 |  | too few |  |
| tt | none | 0.00 | 90 | hold | 1 | +0 | none | 0 | not by 30 us | 55 |  | too few |  |
| tt | none | 0.00 | 100 | fine rate | 1 | +0 | none | 0 | not by 30 us | 55 |  | too few |  |
| tt | none | 0.00 | 100 | hold | 1 | +0 | none | 0 | not by 30 us | 55 |  | too few |  |
| tt | none | 0.00 | 110 | fine rate | 1 | +0 | none | 0 | not by 30 us | 55 |  | too few |  |
| tt | none | 0.00 | 110 | hold | 1 | +0 | none | 0 | not by 30 us | 55 |  | too few |  |
| tt | none | 0.00 | 120 | fine rate | 1 | +0 | none | 0 | not by 30 us | 55 |  | too few |  |
| tt | none | 0.00 | 120 | hold | 1 | +0 | none | 0 | not by 30 us | 55 |  | too few |  |
| tt | none | 0.00 | 130 | fine rate | 1 | +0 | none | 0 | not by 30 us | 55 |  | too few |  |
| tt | none | 0.00 | 130 | hold | 1 | +0 | none | 0 | not by 30 us | 55 |  | too few |  |
| tt | fixed | 1.10 | 90 | fine rate | 1 | +0 | 1.14 us, -32354 ppm | 36 | 24.0 us | 17 | no | no, 30272 ppm | 0.361 |
| tt | fixed | 1.10 | 90 | hold | 1 | +0 | 1.14 us, -32354 ppm | 38 | 24.0 us | 24 | no | no, 30272 ppm | 0.332 |
| tt | fixed | 1.10 | 100 | fine rate | 1 | +0 | 1.11 us, -30232 ppm | 14 | 24.0 us | 12 | no | no, 27457 ppm | 0.386 |
| tt | fixed | 1.10 | 100 | hold | 1 | +0 | 1.11 us, -30232 ppm | 36 | 24.0 us | 15 | no | no, 27457 ppm | 0.368 |
| tt | fixed | 1.10 | 110 | fine rate | 1 | +0 | 1.06 us, -25943 ppm | 13 | 24.0 us | 826 | no | yes, 965 ppm | 0.075 |
| tt | fixed | 1.10 | 110 | hold | 1 | +0 | 1.06 us, -25943 ppm | 12 | 24.0 us | 189 | no | yes, 965 ppm | 0.183 |
| tt | fixed | 1.10 | 120 | fine rate | 1 | +0 | 1.03 us, -23837 ppm | 11 | 23.9 us | 717 | no | yes, 425 ppm | 0.086 |
| tt | fixed | 1.10 | 120 | hold | 1 | +0 | 1.03 us, -23837 ppm | 14 | 23.9 us | 288 | no | no, 1105 ppm | 0.152 |
| tt | fixed | 1.10 | 130 | fine rate | 1 | +0 | 1.01 us, -21732 ppm | 11 | 23.9 us | 667 | no | yes, 617 ppm | 0.091 |
| tt | fixed | 1.10 | 130 | hold | 1 | +0 | 1.01 us, -21732 ppm | 14 | 23.9 us | 273 | no | no, 1290 ppm | 0.156 |
| tt | trimmed +0% | 1.00 | 90 | fine rate | 1 | +0 | 0.30 us, +35262 ppm | 83 | 23.2 us | 20 | no | no, 51020 ppm | 0.346 |
| tt | trimmed +0% | 1.00 | 90 | hold | 1 | +0 | 0.30 us, +35262 ppm | 53 | 23.2 us | 6 | no | no, 51020 ppm | 0.427 |
| tt | trimmed +0% | 1.00 | 100 | fine rate | 1 | +0 | 0.31 us, +35200 ppm | 76 | 23.2 us | 15 | no | no, 49508 ppm | 0.367 |
| tt | trimmed +0% | 1.00 | 100 | hold | 1 | +0 | 0.31 us, +35200 ppm | 51 | 23.2 us | 15 | no | no, 48873 ppm | 0.366 |
| tt | trimmed +0% | 1.00 | 110 | fine rate | 1 | +0 | 0.31 us, +35153 ppm | 71 | 23.2 us | 24 | no | no, 48808 ppm | 0.332 |
| tt | trimmed +0% | 1.00 | 110 | hold | 1 | +0 | 0.31 us, +35153 ppm | 51 | 23.2 us | 11 | no | no, 48171 ppm | 0.390 |
| tt | trimmed +0% | 1.00 | 120 | fine rate | 1 | +0 | 0.31 us, +35091 ppm | 68 | 23.2 us | 21 | no | no, 46809 ppm | 0.339 |
| tt | trimmed +0% | 1.00 | 120 | hold | 1 | +0 | 0.31 us, +35091 ppm | 47 | 23.2 us | 7 | no | no, 45519 ppm | 0.418 |
| tt | trimmed +0% | 1.00 | 130 | fine rate | 1 | +0 | 0.31 us, +35028 ppm | 63 | 23.2 us | 19 | no | no, 45942 ppm | 0.348 |
| tt | trimmed +0% | 1.00 | 130 | hold | 1 | +0 | 0.31 us, +35028 ppm | 46 | 23.2 us | 11 | no | no, 44167 ppm | 0.388 |
| tt | trimmed +5% | 1.05 | 90 | fine rate | 1 | +0 | 1.08 us, -28002 ppm | 13 | 24.0 us | 747 | no | yes, 546 ppm | 0.083 |
| tt | trimmed +5% | 1.05 | 90 | hold | 1 | +0 | 1.08 us, -28002 ppm | 14 | 24.0 us | 113 | no | no, 6482 ppm | 0.221 |
| tt | trimmed +5% | 1.05 | 90 | half rate | 1 | +0 | 1.08 us, -28002 ppm | 11 | 24.0 us | 850 | no | yes, 881 ppm | 0.073 |
| tt | trimmed +5% | 1.05 | 90 | fine rate | 0.8 | +0 | 1.29 us, -23541 ppm | 14 | 20.9 us | 890 | no | yes, 768 ppm | 0.061 |
| tt | trimmed +5% | 1.05 | 90 | fine rate | 1.2 | +0 | 0.96 us, -33342 ppm | 16 | 26.0 us | 706 | no | yes, 310 ppm | 0.093 |
| tt | trimmed +5% | 1.05 | 100 | fine rate | 1 | +0 | 1.06 us, -25880 ppm | 12 | 24.0 us | 779 | no | yes, 508 ppm | 0.080 |
| tt | trimmed +5% | 1.05 | 100 | hold | 1 | +0 | 1.06 us, -25880 ppm | 13 | 24.0 us | 272 | no | yes, 508 ppm | 0.157 |
| tt | trimmed +5% | 1.05 | 100 | half rate | 1 | +0 | 1.06 us, -25880 ppm | 10 | 24.0 us | 852 | no | yes, 508 ppm | 0.073 |
| tt | trimmed +5% | 1.05 | 100 | fine rate | 0.8 | +0 | 1.23 us, -20134 ppm | 11 | 20.9 us | 910 | yes | yes, 211 ppm | 0.060 |
| tt | trimmed +5% | 1.05 | 100 | fine rate | 1.2 | +0 | 0.93 us, -30797 ppm | 14 | 26.0 us | 765 | no | yes, 105 ppm | 0.087 |
| tt | trimmed +5% | 1.05 | 110 | fine rate | 1 | +0 | 1.03 us, -23775 ppm | 12 | 23.9 us | 828 | no | yes, 654 ppm | 0.075 |
| tt | trimmed +5% | 1.05 | 110 | hold | 1 | +0 | 1.03 us, -23775 ppm | 14 | 23.9 us | 293 | no | yes, 654 ppm | 0.151 |
| tt | trimmed +5% | 1.05 | 110 | half rate | 1 | +0 | 1.03 us, -23775 ppm | 9 | 23.9 us | 731 | no | yes, 654 ppm | 0.084 |
| tt | trimmed +5% | 1.05 | 110 | fine rate | 0.8 | +0 | 1.18 us, -16728 ppm | 11 | 20.8 us | 914 | yes | yes, 432 ppm | 0.059 |
| tt | trimmed +5% | 1.05 | 110 | fine rate | 1.2 | +0 | 0.91 us, -28251 ppm | 12 | 26.0 us | 643 | no | yes, 927 ppm | 0.099 |
| tt | trimmed +5% | 1.05 | 110 | fine rate | 1 | -5 | 0.31 us, +35153 ppm | 54 | 23.2 us | 34 | no | no, 41999 ppm | 0.307 |
| tt | trimmed +5% | 1.05 | 110 | fine rate | 1 | +5 | 1.08 us, -28111 ppm | 8 | 24.0 us | 12 | no | no, 26912 ppm | 0.384 |
| tt | trimmed +5% | 1.05 | 120 | fine rate | 1 | +0 | 0.98 us, -19501 ppm | 11 | 23.9 us | 600 | no | yes, 765 ppm | 0.099 |
| tt | trimmed +5% | 1.05 | 120 | hold | 1 | +0 | 0.98 us, -19501 ppm | 15 | 23.9 us | 336 | no | yes, 765 ppm | 0.141 |
| tt | trimmed +5% | 1.05 | 120 | half rate | 1 | +0 | 0.98 us, -19501 ppm | 8 | 23.9 us | 455 | no | yes, 765 ppm | 0.119 |
| tt | trimmed +5% | 1.05 | 120 | fine rate | 0.8 | +0 | 1.13 us, -13334 ppm | 11 | 20.8 us | 965 | yes | yes, 666 ppm | 0.059 |
| tt | trimmed +5% | 1.05 | 120 | fine rate | 1.2 | +0 | 0.85 us, -23104 ppm | 11 | 25.9 us | 608 | no | yes, 825 ppm | 0.103 |
| tt | trimmed +5% | 1.05 | 130 | fine rate | 1 | +0 | 0.95 us, -17411 ppm | 11 | 23.9 us | 774 | no | yes, 604 ppm | 0.080 |
| tt | trimmed +5% | 1.05 | 130 | hold | 1 | +0 | 0.95 us, -17411 ppm | 15 | 23.9 us | 294 | no | no, 1116 ppm | 0.150 |
| tt | trimmed +5% | 1.05 | 130 | half rate | 1 | +0 | 0.95 us, -17411 ppm | 9 | 23.9 us | 506 | no | yes, 604 ppm | 0.111 |
| tt | trimmed +5% | 1.05 | 130 | fine rate | 0.8 | +0 | 1.08 us, -9965 ppm | 12 | 20.7 us | 885 | no | yes, 606 ppm | 0.061 |
| tt | trimmed +5% | 1.05 | 130 | fine rate | 1.2 | +0 | 0.83 us, -20577 ppm | 12 | 25.9 us | 663 | no | yes, 460 ppm | 0.097 |
| tt | trimmed +10% | 1.10 | 90 | fine rate | 1 | +0 | 1.14 us, -32354 ppm | 36 | 24.0 us | 17 | no | no, 30272 ppm | 0.361 |
| tt | trimmed +10% | 1.10 | 90 | hold | 1 | +0 | 1.14 us, -32354 ppm | 38 | 24.0 us | 24 | no | no, 30272 ppm | 0.332 |
| tt | trimmed +10% | 1.10 | 90 | half rate | 1 | +0 | 1.14 us, -32354 ppm | 58 | 24.0 us | 20 | no | no, 30272 ppm | 0.345 |
| tt | trimmed +10% | 1.10 | 90 | fine rate | 0.8 | +0 | 1.31 us, -25275 ppm | 18 | 20.9 us | 813 | no | yes, 952 ppm | 0.068 |
| tt | trimmed +10% | 1.10 | 90 | fine rate | 1.2 | +0 | 0.98 us, -35982 ppm | 46 | 26.1 us | 22 | no | no, 35796 ppm | 0.347 |
| tt | trimmed +10% | 1.10 | 100 | fine rate | 1 | +0 | 1.11 us, -30232 ppm | 14 | 24.0 us | 12 | no | no, 27457 ppm | 0.386 |
| tt | trimmed +10% | 1.10 | 100 | hold | 1 | +0 | 1.11 us, -30232 ppm | 36 | 24.0 us | 15 | no | no, 27457 ppm | 0.368 |
| tt | trimmed +10% | 1.10 | 100 | half rate | 1 | +0 | 1.11 us, -30232 ppm | 32 | 24.0 us | 14 | no | no, 27457 ppm | 0.370 |
| tt | trimmed +10% | 1.10 | 100 | fine rate | 0.8 | +0 | 1.29 us, -23591 ppm | 14 | 20.9 us | 931 | yes | yes, 140 ppm | 0.060 |
| tt | trimmed +10% | 1.10 | 100 | fine rate | 1.2 | +0 | 0.96 us, -33417 ppm | 24 | 26.0 us | 14 | no | no, 31328 ppm | 0.376 |
| tt | trimmed +10% | 1.10 | 110 | fine rate | 1 | +0 | 1.06 us, -25943 ppm | 13 | 24.0 us | 826 | no | yes, 965 ppm | 0.075 |
| tt | trimmed +10% | 1.10 | 110 | hold | 1 | +0 | 1.06 us, -25943 ppm | 12 | 24.0 us | 189 | no | yes, 965 ppm | 0.183 |
| tt | trimmed +10% | 1.10 | 110 | half rate | 1 | +0 | 1.06 us, -25943 ppm | 11 | 24.0 us | 965 | yes | yes, 965 ppm | 0.068 |
| tt | trimmed +10% | 1.10 | 110 | fine rate | 0.8 | +0 | 1.23 us, -20184 ppm | 11 | 20.9 us | 927 | yes | yes, 568 ppm | 0.060 |
| tt | trimmed +10% | 1.10 | 110 | fine rate | 1.2 | +0 | 0.93 us, -30872 ppm | 8 | 26.0 us | 9 | no | no, 26935 ppm | 0.413 |
| tt | trimmed +10% | 1.10 | 110 | fine rate | 1 | -5 | 1.00 us, -21607 ppm | 11 | 23.9 us | 754 | no | yes, 562 ppm | 0.082 |
| tt | trimmed +10% | 1.10 | 110 | fine rate | 1 | +5 | 1.11 us, -30295 ppm | 10 | 24.0 us | 27 | no | no, 35224 ppm | 0.326 |
| tt | trimmed +10% | 1.10 | 120 | fine rate | 1 | +0 | 1.03 us, -23837 ppm | 11 | 23.9 us | 717 | no | yes, 425 ppm | 0.086 |
| tt | trimmed +10% | 1.10 | 120 | hold | 1 | +0 | 1.03 us, -23837 ppm | 14 | 23.9 us | 288 | no | no, 1105 ppm | 0.152 |
| tt | trimmed +10% | 1.10 | 120 | half rate | 1 | +0 | 1.03 us, -23837 ppm | 9 | 23.9 us | 739 | no | yes, 264 ppm | 0.083 |
| tt | trimmed +10% | 1.10 | 120 | fine rate | 0.8 | +0 | 1.21 us, -18500 ppm | 10 | 20.8 us | 766 | no | yes, 709 ppm | 0.072 |
| tt | trimmed +10% | 1.10 | 120 | fine rate | 1.2 | +0 | 0.91 us, -28326 ppm | 12 | 26.0 us | 636 | no | yes, 472 ppm | 0.100 |
| tt | trimmed +10% | 1.10 | 130 | fine rate | 1 | +0 | 1.01 us, -21732 ppm | 11 | 23.9 us | 667 | no | yes, 617 ppm | 0.091 |
| tt | trimmed +10% | 1.10 | 130 | hold | 1 | +0 | 1.01 us, -21732 ppm | 14 | 23.9 us | 273 | no | no, 1290 ppm | 0.156 |
| tt | trimmed +10% | 1.10 | 130 | half rate | 1 | +0 | 1.01 us, -21732 ppm | 9 | 23.9 us | 564 | no | yes, 617 ppm | 0.103 |
| tt | trimmed +10% | 1.10 | 130 | fine rate | 0.8 | +0 | 1.16 us, -15106 ppm | 11 | 20.8 us | 843 | no | yes, 940 ppm | 0.065 |
| tt | trimmed +10% | 1.10 | 130 | fine rate | 1.2 | +0 | 0.88 us, -25781 ppm | 12 | 26.0 us | 636 | no | yes, 669 ppm | 0.100 |
| tt | trimmed +20% | 1.20 | 90 | fine rate | 1 | +0 | 1.19 us, -36753 ppm | 14 | 24.1 us | 35 | no | no, 44899 ppm | 0.307 |
| tt | trimmed +20% | 1.20 | 90 | hold | 1 | +0 | 1.19 us, -36753 ppm | 42 | 24.1 us | 43 | no | no, 44899 ppm | 0.291 |
| tt | trimmed +20% | 1.20 | 100 | fine rate | 1 | +0 | 1.16 us, -34616 ppm | 12 | 24.1 us | 33 | no | no, 42211 ppm | 0.309 |
| tt | trimmed +20% | 1.20 | 100 | hold | 1 | +0 | 1.16 us, -34616 ppm | 34 | 24.1 us | 35 | no | no, 42211 ppm | 0.306 |
| tt | trimmed +20% | 1.20 | 110 | fine rate | 1 | +0 | 1.14 us, -32479 ppm | 10 | 24.0 us | 33 | no | no, 40937 ppm | 0.310 |
| tt | trimmed +20% | 1.20 | 110 | hold | 1 | +0 | 1.14 us, -32479 ppm | 32 | 24.0 us | 36 | no | no, 40937 ppm | 0.305 |
| tt | trimmed +20% | 1.20 | 120 | fine rate | 1 | +0 | 1.14 us, -32542 ppm | 10 | 24.0 us | 33 | no | no, 42244 ppm | 0.311 |
| tt | trimmed +20% | 1.20 | 120 | hold | 1 | +0 | 1.14 us, -32542 ppm | 34 | 24.0 us | 26 | no | no, 42244 ppm | 0.328 |
| tt | trimmed +20% | 1.20 | 130 | fine rate | 1 | +0 | 1.11 us, -30420 ppm | 8 | 24.0 us | 33 | no | no, 40816 ppm | 0.310 |
| tt | trimmed +20% | 1.20 | 130 | hold | 1 | +0 | 1.11 us, -30420 ppm | 24 | 24.0 us | 30 | no | no, 40816 ppm | 0.317 |
| tt | trimmed +30% | 1.30 | 90 | fine rate | 1 | +0 | none | 0 | not by 30 us | 63 |  | too few |  |
| tt | trimmed +30% | 1.30 | 90 | hold | 1 | +0 | none | 0 | not by 30 us | 63 |  | too few |  |
| tt | trimmed +30% | 1.30 | 100 | fine rate | 1 | +0 | none | 0 | not by 30 us | 63 |  | too few |  |
| tt | trimmed +30% | 1.30 | 100 | hold | 1 | +0 | none | 0 | not by 30 us | 63 |  | too few |  |
| tt | trimmed +30% | 1.30 | 110 | fine rate | 1 | +0 | none | 0 | not by 30 us | 63 |  | too few |  |
| tt | trimmed +30% | 1.30 | 110 | hold | 1 | +0 | none | 0 | not by 30 us | 63 |  | too few |  |
| tt | trimmed +30% | 1.30 | 120 | fine rate | 1 | +0 | none | 0 | not by 30 us | 63 |  | too few |  |
| tt | trimmed +30% | 1.30 | 120 | hold | 1 | +0 | none | 0 | not by 30 us | 63 |  | too few |  |
| tt | trimmed +30% | 1.30 | 130 | fine rate | 1 | +0 | none | 0 | not by 30 us | 63 |  | too few |  |
| tt | trimmed +30% | 1.30 | 130 | hold | 1 | +0 | none | 0 | not by 30 us | 63 |  | too few |  |
| ss_cold | none | 0.00 | 90 | fine rate | 1 | +0 | none | 0 | not by 30 us | 45 |  | too few |  |
| ss_cold | none | 0.00 | 90 | hold | 1 | +0 | none | 0 | not by 30 us | 45 |  | too few |  |
| ss_cold | none | 0.00 | 100 | fine rate | 1 | +0 | none | 0 | not by 30 us | 45 |  | too few |  |
| ss_cold | none | 0.00 | 100 | hold | 1 | +0 | none | 0 | not by 30 us | 45 |  | too few |  |
| ss_cold | none | 0.00 | 110 | fine rate | 1 | +0 | none | 0 | not by 30 us | 45 |  | too few |  |
| ss_cold | none | 0.00 | 110 | hold | 1 | +0 | none | 0 | not by 30 us | 45 |  | too few |  |
| ss_cold | none | 0.00 | 120 | fine rate | 1 | +0 | none | 0 | not by 30 us | 45 |  | too few |  |
| ss_cold | none | 0.00 | 120 | hold | 1 | +0 | none | 0 | not by 30 us | 45 |  | too few |  |
| ss_cold | none | 0.00 | 130 | fine rate | 1 | +0 | none | 0 | not by 30 us | 45 |  | too few |  |
| ss_cold | none | 0.00 | 130 | hold | 1 | +0 | none | 0 | not by 30 us | 45 |  | too few |  |
| ss_cold | fixed | 1.09 | 90 | fine rate | 1 | +0 | 1.11 us, -32903 ppm | 46 | 19.7 us | 18 | no | no, 31337 ppm | 0.325 |
| ss_cold | fixed | 1.09 | 90 | hold | 1 | +0 | 1.11 us, -32903 ppm | 39 | 19.7 us | 29 | no | no, 31337 ppm | 0.290 |
| ss_cold | fixed | 1.09 | 100 | fine rate | 1 | +0 | 1.09 us, -30720 ppm | 12 | 19.7 us | 8 | no | no, 25504 ppm | 0.381 |
| ss_cold | fixed | 1.09 | 100 | hold | 1 | +0 | 1.09 us, -30720 ppm | 34 | 19.7 us | 22 | no | no, 25504 ppm | 0.311 |
| ss_cold | fixed | 1.09 | 110 | fine rate | 1 | +0 | 1.06 us, -28538 ppm | 15 | 19.6 us | 750 | no | yes, 474 ppm | 0.050 |
| ss_cold | fixed | 1.09 | 110 | hold | 1 | +0 | 1.06 us, -28538 ppm | 25 | 19.6 us | 23 | no | no, 20230 ppm | 0.306 |
| ss_cold | fixed | 1.09 | 120 | fine rate | 1 | +0 | 1.01 us, -24124 ppm | 12 | 19.6 us | 826 | yes | yes, 328 ppm | 0.047 |
| ss_cold | fixed | 1.09 | 120 | hold | 1 | +0 | 1.01 us, -24124 ppm | 13 | 19.6 us | 296 | no | no, 1003 ppm | 0.119 |
| ss_cold | fixed | 1.09 | 130 | fine rate | 1 | +0 | 0.98 us, -21958 ppm | 11 | 19.6 us | 721 | no | yes, 558 ppm | 0.053 |
| ss_cold | fixed | 1.09 | 130 | hold | 1 | +0 | 0.98 us, -21958 ppm | 14 | 19.6 us | 275 | no | no, 1236 ppm | 0.124 |
| ss_cold | trimmed +0% | 1.00 | 90 | fine rate | 1 | +0 | 1.03 us, -26178 ppm | 12 | 19.6 us | 767 | no | yes, 631 ppm | 0.049 |
| ss_cold | trimmed +0% | 1.00 | 90 | hold | 1 | +0 | 1.03 us, -26178 ppm | 13 | 19.6 us | 270 | no | yes, 631 ppm | 0.126 |
| ss_cold | trimmed +0% | 1.00 | 100 | fine rate | 1 | +0 | 0.31 us, +34484 ppm | 87 | 18.9 us | 17 | no | no, 58616 ppm | 0.326 |
| ss_cold | trimmed +0% | 1.00 | 100 | hold | 1 | +0 | 0.31 us, +34484 ppm | 57 | 18.9 us | 4 | no | no, 57821 ppm | 0.434 |
| ss_cold | trimmed +0% | 1.00 | 110 | fine rate | 1 | +0 | 0.31 us, +34419 ppm | 75 | 18.9 us | 22 | no | no, 48733 ppm | 0.307 |
| ss_cold | trimmed +0% | 1.00 | 110 | hold | 1 | +0 | 0.31 us, +34419 ppm | 51 | 18.9 us | 15 | no | no, 48733 ppm | 0.337 |
| ss_cold | trimmed +0% | 1.00 | 120 | fine rate | 1 | +0 | 0.31 us, +34371 ppm | 67 | 18.9 us | 25 | no | no, 46591 ppm | 0.300 |
| ss_cold | trimmed +0% | 1.00 | 120 | hold | 1 | +0 | 0.31 us, +34371 ppm | 47 | 18.9 us | 9 | no | no, 45465 ppm | 0.372 |
| ss_cold | trimmed +0% | 1.00 | 130 | fine rate | 1 | +0 | 0.31 us, +34307 ppm | 60 | 18.9 us | 17 | no | no, 44585 ppm | 0.326 |
| ss_cold | trimmed +0% | 1.00 | 130 | hold | 1 | +0 | 0.31 us, +34307 ppm | 45 | 18.9 us | 17 | no | no, 42806 ppm | 0.328 |
| ss_cold | trimmed +5% | 1.05 | 90 | fine rate | 1 | +0 | 1.08 us, -30656 ppm | 15 | 19.7 us | 728 | no | yes, 569 ppm | 0.053 |
| ss_cold | trimmed +5% | 1.05 | 90 | hold | 1 | +0 | 1.08 us, -30656 ppm | 20 | 19.7 us | 10 | no | no, 15592 ppm | 0.366 |
| ss_cold | trimmed +5% | 1.05 | 90 | half rate | 1 | +0 | 1.08 us, -30656 ppm | 14 | 19.7 us | 893 | yes | yes, 444 ppm | 0.047 |
| ss_cold | trimmed +5% | 1.05 | 90 | fine rate | 0.8 | +0 | 1.26 us, -24272 ppm | 14 | 16.7 us | 873 | yes | yes, 672 ppm | 0.040 |
| ss_cold | trimmed +5% | 1.05 | 90 | fine rate | 1.2 | +0 | 0.96 us, -36173 ppm | 20 | 21.7 us | 683 | no | yes, 563 ppm | 0.062 |
| ss_cold | trimmed +5% | 1.05 | 100 | fine rate | 1 | +0 | 1.06 us, -28473 ppm | 14 | 19.6 us | 816 | yes | yes, 160 ppm | 0.047 |
| ss_cold | trimmed +5% | 1.05 | 100 | hold | 1 | +0 | 1.06 us, -28473 ppm | 14 | 19.6 us | 126 | no | no, 5925 ppm | 0.182 |
| ss_cold | trimmed +5% | 1.05 | 100 | half rate | 1 | +0 | 1.06 us, -28473 ppm | 11 | 19.6 us | 867 | yes | yes, 408 ppm | 0.047 |
| ss_cold | trimmed +5% | 1.05 | 100 | fine rate | 0.8 | +0 | 1.23 us, -22539 ppm | 12 | 16.6 us | 898 | yes | yes, 320 ppm | 0.040 |
| ss_cold | trimmed +5% | 1.05 | 100 | fine rate | 1.2 | +0 | 0.93 us, -33535 ppm | 18 | 21.6 us | 694 | no | yes, 437 ppm | 0.061 |
| ss_cold | trimmed +5% | 1.05 | 110 | fine rate | 1 | +0 | 1.01 us, -24060 ppm | 12 | 19.6 us | 777 | no | yes, 730 ppm | 0.048 |
| ss_cold | trimmed +5% | 1.05 | 110 | hold | 1 | +0 | 1.01 us, -24060 ppm | 14 | 19.6 us | 263 | no | yes, 730 ppm | 0.127 |
| ss_cold | trimmed +5% | 1.05 | 110 | half rate | 1 | +0 | 1.01 us, -24060 ppm | 9 | 19.6 us | 712 | no | yes, 730 ppm | 0.054 |
| ss_cold | trimmed +5% | 1.05 | 110 | fine rate | 0.8 | +0 | 1.18 us, -19034 ppm | 11 | 16.6 us | 894 | yes | yes, 473 ppm | 0.040 |
| ss_cold | trimmed +5% | 1.05 | 110 | fine rate | 1.2 | +0 | 0.88 us, -28220 ppm | 12 | 21.6 us | 712 | no | yes, 973 ppm | 0.059 |
| ss_cold | trimmed +5% | 1.05 | 110 | fine rate | 1 | -5 | 0.31 us, +34419 ppm | 48 | 18.9 us | 40 | no | no, 40466 ppm | 0.265 |
| ss_cold | trimmed +5% | 1.05 | 110 | fine rate | 1 | +5 | 1.06 us, -28537 ppm | 8 | 19.6 us | 14 | no | no, 27865 ppm | 0.344 |
| ss_cold | trimmed +5% | 1.05 | 120 | fine rate | 1 | +0 | 0.95 us, -19679 ppm | 11 | 19.5 us | 777 | no | yes, 760 ppm | 0.047 |
| ss_cold | trimmed +5% | 1.05 | 120 | hold | 1 | +0 | 0.95 us, -19679 ppm | 14 | 19.5 us | 283 | no | yes, 760 ppm | 0.122 |
| ss_cold | trimmed +5% | 1.05 | 120 | half rate | 1 | +0 | 0.95 us, -19679 ppm | 9 | 19.5 us | 690 | no | yes, 760 ppm | 0.056 |
| ss_cold | trimmed +5% | 1.05 | 120 | fine rate | 0.8 | +0 | 1.13 us, -15542 ppm | 11 | 16.5 us | 853 | yes | yes, 644 ppm | 0.040 |
| ss_cold | trimmed +5% | 1.05 | 120 | fine rate | 1.2 | +0 | 0.85 us, -25620 ppm | 11 | 21.5 us | 566 | no | yes, 230 ppm | 0.076 |
| ss_cold | trimmed +5% | 1.05 | 130 | fine rate | 1 | +0 | 0.93 us, -17512 ppm | 11 | 19.5 us | 741 | no | yes, 513 ppm | 0.051 |
| ss_cold | trimmed +5% | 1.05 | 130 | hold | 1 | +0 | 0.93 us, -17512 ppm | 15 | 19.5 us | 298 | no | no, 1026 ppm | 0.118 |
| ss_cold | trimmed +5% | 1.05 | 130 | half rate | 1 | +0 | 0.93 us, -17512 ppm | 9 | 19.5 us | 548 | no | yes, 513 ppm | 0.073 |
| ss_cold | trimmed +5% | 1.05 | 130 | fine rate | 0.8 | +0 | 1.08 us, -12049 ppm | 11 | 16.5 us | 836 | yes | yes, 849 ppm | 0.040 |
| ss_cold | trimmed +5% | 1.05 | 130 | fine rate | 1.2 | +0 | 0.83 us, -23020 ppm | 11 | 21.5 us | 575 | no | yes, 493 ppm | 0.074 |
| ss_cold | trimmed +10% | 1.10 | 90 | fine rate | 1 | +0 | 1.11 us, -32903 ppm | 40 | 19.7 us | 20 | no | no, 31337 ppm | 0.317 |
| ss_cold | trimmed +10% | 1.10 | 90 | hold | 1 | +0 | 1.11 us, -32903 ppm | 39 | 19.7 us | 29 | no | no, 31337 ppm | 0.290 |
| ss_cold | trimmed +10% | 1.10 | 90 | half rate | 1 | +0 | 1.11 us, -32903 ppm | 62 | 19.7 us | 20 | no | no, 31337 ppm | 0.319 |
| ss_cold | trimmed +10% | 1.10 | 90 | fine rate | 0.8 | +0 | 1.31 us, -27854 ppm | 32 | 16.7 us | 18 | no | no, 26190 ppm | 0.316 |
| ss_cold | trimmed +10% | 1.10 | 90 | fine rate | 1.2 | +0 | 0.99 us, -38889 ppm | 76 | 21.7 us | 27 | no | no, 38902 ppm | 0.300 |
| ss_cold | trimmed +10% | 1.10 | 100 | fine rate | 1 | +0 | 1.09 us, -30720 ppm | 18 | 19.7 us | 14 | no | no, 28295 ppm | 0.343 |
| ss_cold | trimmed +10% | 1.10 | 100 | hold | 1 | +0 | 1.09 us, -30720 ppm | 36 | 19.7 us | 21 | no | no, 28295 ppm | 0.313 |
| ss_cold | trimmed +10% | 1.10 | 100 | half rate | 1 | +0 | 1.09 us, -30720 ppm | 32 | 19.7 us | 16 | no | no, 28295 ppm | 0.333 |
| ss_cold | trimmed +10% | 1.10 | 100 | fine rate | 0.8 | +0 | 1.26 us, -24323 ppm | 14 | 16.7 us | 853 | yes | yes, 306 ppm | 0.040 |
| ss_cold | trimmed +10% | 1.10 | 100 | fine rate | 1.2 | +0 | 0.96 us, -36250 ppm | 52 | 21.7 us | 19 | no | no, 35427 ppm | 0.325 |
| ss_cold | trimmed +10% | 1.10 | 110 | fine rate | 1 | +0 | 1.06 us, -28538 ppm | 6 | 19.6 us | 7 | no | no, 23857 ppm | 0.391 |
| ss_cold | trimmed +10% | 1.10 | 110 | hold | 1 | +0 | 1.06 us, -28538 ppm | 32 | 19.6 us | 11 | no | no, 23857 ppm | 0.359 |
| ss_cold | trimmed +10% | 1.10 | 110 | half rate | 1 | +0 | 1.06 us, -28538 ppm | 10 | 19.6 us | 10 | no | no, 23857 ppm | 0.368 |
| ss_cold | trimmed +10% | 1.10 | 110 | fine rate | 0.8 | +0 | 1.24 us, -22590 ppm | 12 | 16.6 us | 895 | yes | yes, 682 ppm | 0.040 |
| ss_cold | trimmed +10% | 1.10 | 110 | fine rate | 1.2 | +0 | 0.93 us, -33612 ppm | 20 | 21.6 us | 15 | no | no, 31113 ppm | 0.342 |
| ss_cold | trimmed +10% | 1.10 | 110 | fine rate | 1 | -5 | 0.98 us, -21829 ppm | 10 | 19.6 us | 606 | no | yes, 515 ppm | 0.066 |
| ss_cold | trimmed +10% | 1.10 | 110 | fine rate | 1 | +5 | 1.11 us, -33031 ppm | 18 | 19.7 us | 28 | no | no, 39380 ppm | 0.294 |
| ss_cold | trimmed +10% | 1.10 | 120 | fine rate | 1 | +0 | 1.03 us, -26355 ppm | 13 | 19.6 us | 771 | no | yes, 571 ppm | 0.048 |
| ss_cold | trimmed +10% | 1.10 | 120 | hold | 1 | +0 | 1.03 us, -26355 ppm | 12 | 19.6 us | 213 | no | no, 1244 ppm | 0.143 |
| ss_cold | trimmed +10% | 1.10 | 120 | half rate | 1 | +0 | 1.03 us, -26355 ppm | 11 | 19.6 us | 931 | yes | yes, 571 ppm | 0.047 |
| ss_cold | trimmed +10% | 1.10 | 120 | fine rate | 0.8 | +0 | 1.18 us, -19085 ppm | 10 | 16.6 us | 809 | yes | yes, 820 ppm | 0.040 |
| ss_cold | trimmed +10% | 1.10 | 120 | fine rate | 1.2 | +0 | 0.91 us, -30993 ppm | 8 | 21.6 us | 8 | no | no, 25792 ppm | 0.389 |
| ss_cold | trimmed +10% | 1.10 | 130 | fine rate | 1 | +0 | 0.98 us, -21958 ppm | 11 | 19.6 us | 657 | no | yes, 558 ppm | 0.060 |
| ss_cold | trimmed +10% | 1.10 | 130 | hold | 1 | +0 | 0.98 us, -21958 ppm | 14 | 19.6 us | 275 | no | no, 1236 ppm | 0.124 |
| ss_cold | trimmed +10% | 1.10 | 130 | half rate | 1 | +0 | 0.98 us, -21958 ppm | 9 | 19.6 us | 559 | no | yes, 558 ppm | 0.072 |
| ss_cold | trimmed +10% | 1.10 | 130 | fine rate | 0.8 | +0 | 1.16 us, -17365 ppm | 10 | 16.6 us | 742 | no | yes, 870 ppm | 0.044 |
| ss_cold | trimmed +10% | 1.10 | 130 | fine rate | 1.2 | +0 | 0.88 us, -28374 ppm | 12 | 21.6 us | 608 | no | yes, 822 ppm | 0.070 |
| ss_cold | trimmed +20% | 1.20 | 90 | fine rate | 1 | +0 | 1.19 us, -39692 ppm | 14 | 19.8 us | 37 | no | no, 48753 ppm | 0.273 |
| ss_cold | trimmed +20% | 1.20 | 90 | hold | 1 | +0 | 1.19 us, -39692 ppm | 38 | 19.8 us | 30 | no | no, 48753 ppm | 0.287 |
| ss_cold | trimmed +20% | 1.20 | 100 | fine rate | 1 | +0 | 1.17 us, -37477 ppm | 12 | 19.7 us | 34 | no | no, 46154 ppm | 0.279 |
| ss_cold | trimmed +20% | 1.20 | 100 | hold | 1 | +0 | 1.17 us, -37477 ppm | 40 | 19.7 us | 35 | no | no, 46154 ppm | 0.275 |
| ss_cold | trimmed +20% | 1.20 | 110 | fine rate | 1 | +0 | 1.14 us, -35278 ppm | 12 | 19.7 us | 34 | no | no, 44121 ppm | 0.279 |
| ss_cold | trimmed +20% | 1.20 | 110 | hold | 1 | +0 | 1.14 us, -35278 ppm | 40 | 19.7 us | 30 | no | no, 44121 ppm | 0.289 |
| ss_cold | trimmed +20% | 1.20 | 120 | fine rate | 1 | +0 | 1.11 us, -33096 ppm | 10 | 19.7 us | 33 | no | no, 42622 ppm | 0.281 |
| ss_cold | trimmed +20% | 1.20 | 120 | hold | 1 | +0 | 1.11 us, -33096 ppm | 32 | 19.7 us | 25 | no | no, 42622 ppm | 0.302 |
| ss_cold | trimmed +20% | 1.20 | 130 | fine rate | 1 | +0 | 1.09 us, -30913 ppm | 8 | 19.7 us | 31 | no | no, 40241 ppm | 0.285 |
| ss_cold | trimmed +20% | 1.20 | 130 | hold | 1 | +0 | 1.09 us, -30913 ppm | 22 | 19.7 us | 24 | no | no, 40241 ppm | 0.304 |
| ss_cold | trimmed +30% | 1.30 | 90 | fine rate | 1 | +0 | none | 0 | not by 30 us | 41 |  | too few |  |
| ss_cold | trimmed +30% | 1.30 | 90 | hold | 1 | +0 | none | 0 | not by 30 us | 41 |  | too few |  |
| ss_cold | trimmed +30% | 1.30 | 100 | fine rate | 1 | +0 | none | 0 | not by 30 us | 41 |  | too few |  |
| ss_cold | trimmed +30% | 1.30 | 100 | hold | 1 | +0 | none | 0 | not by 30 us | 41 |  | too few |  |
| ss_cold | trimmed +30% | 1.30 | 110 | fine rate | 1 | +0 | none | 0 | not by 30 us | 41 |  | too few |  |
| ss_cold | trimmed +30% | 1.30 | 110 | hold | 1 | +0 | none | 0 | not by 30 us | 41 |  | too few |  |
| ss_cold | trimmed +30% | 1.30 | 120 | fine rate | 1 | +0 | none | 0 | not by 30 us | 41 |  | too few |  |
| ss_cold | trimmed +30% | 1.30 | 120 | hold | 1 | +0 | none | 0 | not by 30 us | 41 |  | too few |  |
| ss_cold | trimmed +30% | 1.30 | 130 | fine rate | 1 | +0 | none | 0 | not by 30 us | 41 |  | too few |  |
| ss_cold | trimmed +30% | 1.30 | 130 | hold | 1 | +0 | none | 0 | not by 30 us | 41 |  | too few |  |
| ff_hot | none | 0.00 | 90 | fine rate | 1 | +0 | none | 0 | not by 30 us | 32 |  | too few |  |
| ff_hot | none | 0.00 | 90 | hold | 1 | +0 | none | 0 | not by 30 us | 32 |  | too few |  |
| ff_hot | none | 0.00 | 100 | fine rate | 1 | +0 | none | 0 | not by 30 us | 32 |  | too few |  |
| ff_hot | none | 0.00 | 100 | hold | 1 | +0 | none | 0 | not by 30 us | 32 |  | too few |  |
| ff_hot | none | 0.00 | 110 | fine rate | 1 | +0 | none | 0 | not by 30 us | 32 |  | too few |  |
| ff_hot | none | 0.00 | 110 | hold | 1 | +0 | none | 0 | not by 30 us | 32 |  | too few |  |
| ff_hot | none | 0.00 | 120 | fine rate | 1 | +0 | none | 0 | not by 30 us | 32 |  | too few |  |
| ff_hot | none | 0.00 | 120 | hold | 1 | +0 | none | 0 | not by 30 us | 32 |  | too few |  |
| ff_hot | none | 0.00 | 130 | fine rate | 1 | +0 | none | 0 | not by 30 us | 32 |  | too few |  |
| ff_hot | none | 0.00 | 130 | hold | 1 | +0 | none | 0 | not by 30 us | 32 |  | too few |  |
| ff_hot | fixed | 1.07 | 90 | fine rate | 1 | +0 | 1.11 us, -27459 ppm | 14 | 26.8 us | 800 |  | yes, 347 ppm |  |
| ff_hot | fixed | 1.07 | 90 | hold | 1 | +0 | 1.11 us, -27459 ppm | 13 | 26.8 us | 133 |  | no, 6114 ppm |  |
| ff_hot | fixed | 1.07 | 100 | fine rate | 1 | +0 | 1.08 us, -25399 ppm | 12 | 26.8 us | 789 |  | yes, 452 ppm |  |
| ff_hot | fixed | 1.07 | 100 | hold | 1 | +0 | 1.08 us, -25399 ppm | 14 | 26.8 us | 248 |  | yes, 452 ppm |  |
| ff_hot | fixed | 1.07 | 110 | fine rate | 1 | +0 | 1.06 us, -23355 ppm | 11 | 26.7 us | 729 |  | yes, 721 ppm |  |
| ff_hot | fixed | 1.07 | 110 | hold | 1 | +0 | 1.06 us, -23355 ppm | 14 | 26.7 us | 280 |  | yes, 721 ppm |  |
| ff_hot | fixed | 1.07 | 120 | fine rate | 1 | +0 | 1.03 us, -21310 ppm | 11 | 26.7 us | 759 |  | yes, 842 ppm |  |
| ff_hot | fixed | 1.07 | 120 | hold | 1 | +0 | 1.03 us, -21310 ppm | 14 | 26.7 us | 285 |  | yes, 842 ppm |  |
| ff_hot | fixed | 1.07 | 130 | fine rate | 1 | +0 | 0.98 us, -17175 ppm | 11 | 26.7 us | 659 |  | yes, 667 ppm |  |
| ff_hot | fixed | 1.07 | 130 | hold | 1 | +0 | 0.98 us, -17175 ppm | 14 | 26.7 us | 287 |  | no, 1007 ppm |  |
| ff_hot | trimmed +0% | 1.00 | 90 | fine rate | 1 | +0 | 0.30 us, +35992 ppm | 77 | 26.0 us | 24 |  | no, 49805 ppm |  |
| ff_hot | trimmed +0% | 1.00 | 90 | hold | 1 | +0 | 0.30 us, +35992 ppm | 52 | 26.0 us | 3 |  | no, 49654 ppm |  |
| ff_hot | trimmed +0% | 1.00 | 100 | fine rate | 1 | +0 | 0.31 us, +35931 ppm | 74 | 26.0 us | 20 |  | no, 48935 ppm |  |
| ff_hot | trimmed +0% | 1.00 | 100 | hold | 1 | +0 | 0.31 us, +35931 ppm | 51 | 26.0 us | 14 |  | no, 48294 ppm |  |
| ff_hot | trimmed +0% | 1.00 | 110 | fine rate | 1 | +0 | 0.31 us, +35871 ppm | 75 | 26.0 us | 21 |  | no, 49683 ppm |  |
| ff_hot | trimmed +0% | 1.00 | 110 | hold | 1 | +0 | 0.31 us, +35871 ppm | 51 | 26.0 us | 6 |  | no, 49533 ppm |  |
| ff_hot | trimmed +0% | 1.00 | 120 | fine rate | 1 | +0 | 0.31 us, +35825 ppm | 73 | 26.0 us | 22 |  | no, 48834 ppm |  |
| ff_hot | trimmed +0% | 1.00 | 120 | hold | 1 | +0 | 0.31 us, +35825 ppm | 51 | 26.0 us | 11 |  | no, 48198 ppm |  |
| ff_hot | trimmed +0% | 1.00 | 130 | fine rate | 1 | +0 | 0.31 us, +35765 ppm | 69 | 26.0 us | 21 |  | no, 48131 ppm |  |
| ff_hot | trimmed +0% | 1.00 | 130 | hold | 1 | +0 | 0.31 us, +35765 ppm | 49 | 26.0 us | 8 |  | no, 47497 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 90 | fine rate | 1 | +0 | 1.11 us, -27459 ppm | 14 | 26.8 us | 798 |  | yes, 507 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 90 | hold | 1 | +0 | 1.11 us, -27459 ppm | 13 | 26.8 us | 178 |  | no, 5090 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 90 | half rate | 1 | +0 | 1.11 us, -27459 ppm | 12 | 26.8 us | 1009 |  | yes, 928 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 90 | fine rate | 0.8 | +0 | 1.28 us, -21031 ppm | 11 | 23.6 us | 936 |  | yes, 255 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 90 | fine rate | 1.2 | +0 | 0.98 us, -33064 ppm | 15 | 28.9 us | 682 |  | yes, 448 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 100 | fine rate | 1 | +0 | 1.08 us, -25399 ppm | 11 | 26.8 us | 714 |  | yes, 446 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 100 | hold | 1 | +0 | 1.08 us, -25399 ppm | 14 | 26.8 us | 246 |  | yes, 446 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 100 | half rate | 1 | +0 | 1.08 us, -25399 ppm | 9 | 26.8 us | 746 |  | yes, 446 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 100 | fine rate | 0.8 | +0 | 1.26 us, -19395 ppm | 10 | 23.6 us | 815 |  | yes, 383 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 100 | fine rate | 1.2 | +0 | 0.93 us, -28047 ppm | 12 | 28.9 us | 653 |  | yes, 735 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 110 | fine rate | 1 | +0 | 1.03 us, -21249 ppm | 11 | 26.7 us | 732 |  | yes, 747 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 110 | hold | 1 | +0 | 1.03 us, -21249 ppm | 15 | 26.7 us | 334 |  | yes, 747 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 110 | half rate | 1 | +0 | 1.03 us, -21249 ppm | 9 | 26.7 us | 601 |  | yes, 747 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 110 | fine rate | 0.8 | +0 | 1.21 us, -16099 ppm | 10 | 23.5 us | 849 |  | yes, 643 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 110 | fine rate | 1.2 | +0 | 0.90 us, -25593 ppm | 12 | 28.8 us | 676 |  | yes, 853 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 110 | fine rate | 1 | -5 | 0.31 us, +35871 ppm | 61 | 26.0 us | 33 |  | no, 45473 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 110 | fine rate | 1 | +5 | 1.08 us, -25460 ppm | 12 | 26.8 us | 842 |  | yes, 918 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 120 | fine rate | 1 | +0 | 1.00 us, -19219 ppm | 11 | 26.7 us | 747 |  | yes, 864 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 120 | hold | 1 | +0 | 1.00 us, -19219 ppm | 14 | 26.7 us | 297 |  | yes, 864 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 120 | half rate | 1 | +0 | 1.00 us, -19219 ppm | 9 | 26.7 us | 635 |  | yes, 864 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 120 | fine rate | 0.8 | +0 | 1.15 us, -12815 ppm | 11 | 23.5 us | 871 |  | yes, 766 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 120 | fine rate | 1.2 | +0 | 0.88 us, -23139 ppm | 11 | 28.8 us | 586 |  | yes, 992 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 130 | fine rate | 1 | +0 | 0.95 us, -15084 ppm | 11 | 26.6 us | 655 |  | yes, 695 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 130 | hold | 1 | +0 | 0.95 us, -15084 ppm | 15 | 26.6 us | 316 |  | no, 1214 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 130 | half rate | 1 | +0 | 0.95 us, -15084 ppm | 9 | 26.6 us | 584 |  | yes, 695 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 130 | fine rate | 0.8 | +0 | 1.10 us, -9531 ppm | 12 | 23.4 us | 915 |  | yes, 634 ppm |  |
| ff_hot | trimmed +5% | 1.05 | 130 | fine rate | 1.2 | +0 | 0.85 us, -20686 ppm | 11 | 28.8 us | 470 |  | yes, 552 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 90 | fine rate | 1 | +0 | 1.14 us, -29565 ppm | 12 | 26.8 us | 11 |  | no, 25746 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 90 | hold | 1 | +0 | 1.14 us, -29565 ppm | 34 | 26.8 us | 16 |  | no, 25746 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 90 | half rate | 1 | +0 | 1.14 us, -29565 ppm | 22 | 26.8 us | 15 |  | no, 25746 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 90 | fine rate | 0.8 | +0 | 1.34 us, -24400 ppm | 16 | 23.7 us | 902 |  | yes, 646 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 90 | fine rate | 1.2 | +0 | 1.01 us, -35627 ppm | 46 | 28.9 us | 21 |  | no, 35428 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 100 | fine rate | 1 | +0 | 1.11 us, -27520 ppm | 17 | 26.8 us | 906 |  | yes, 126 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 100 | hold | 1 | +0 | 1.11 us, -27520 ppm | 7 | 26.8 us | 29 |  | no, 11608 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 100 | half rate | 1 | +0 | 1.11 us, -27520 ppm | 14 | 26.8 us | 1008 |  | yes, 58 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 100 | fine rate | 0.8 | +0 | 1.31 us, -22764 ppm | 12 | 23.6 us | 941 |  | yes, 376 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 100 | fine rate | 1.2 | +0 | 0.98 us, -33137 ppm | 22 | 28.9 us | 17 |  | no, 31891 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 110 | fine rate | 1 | +0 | 1.08 us, -25460 ppm | 12 | 26.8 us | 777 |  | yes, 910 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 110 | hold | 1 | +0 | 1.08 us, -25460 ppm | 13 | 26.8 us | 299 |  | yes, 910 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 110 | half rate | 1 | +0 | 1.08 us, -25460 ppm | 10 | 26.8 us | 883 |  | yes, 910 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 110 | fine rate | 0.8 | +0 | 1.26 us, -19444 ppm | 11 | 23.6 us | 907 |  | yes, 602 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 110 | fine rate | 1.2 | +0 | 0.96 us, -30665 ppm | 8 | 28.9 us | 10 |  | no, 27338 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 110 | fine rate | 1 | -5 | 1.03 us, -21249 ppm | 11 | 26.7 us | 748 |  | yes, 747 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 110 | fine rate | 1 | +5 | 1.14 us, -29686 ppm | 10 | 26.8 us | 25 |  | no, 33563 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 120 | fine rate | 1 | +0 | 1.06 us, -23415 ppm | 11 | 26.7 us | 704 |  | yes, 493 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 120 | hold | 1 | +0 | 1.06 us, -23415 ppm | 14 | 26.7 us | 273 |  | no, 1000 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 120 | half rate | 1 | +0 | 1.06 us, -23415 ppm | 9 | 26.7 us | 634 |  | yes, 329 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 120 | fine rate | 0.8 | +0 | 1.23 us, -17820 ppm | 10 | 23.6 us | 810 |  | yes, 695 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 120 | fine rate | 1.2 | +0 | 0.93 us, -28193 ppm | 12 | 28.9 us | 626 |  | yes, 594 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 130 | fine rate | 1 | +0 | 1.03 us, -21371 ppm | 11 | 26.7 us | 644 |  | yes, 452 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 130 | hold | 1 | +0 | 1.03 us, -21371 ppm | 14 | 26.7 us | 289 |  | no, 1295 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 130 | half rate | 1 | +0 | 1.03 us, -21371 ppm | 8 | 26.7 us | 452 |  | yes, 452 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 130 | fine rate | 0.8 | +0 | 1.18 us, -14524 ppm | 11 | 23.5 us | 859 |  | yes, 968 ppm |  |
| ff_hot | trimmed +10% | 1.10 | 130 | fine rate | 1.2 | +0 | 0.91 us, -25721 ppm | 11 | 28.8 us | 510 |  | yes, 502 ppm |  |
| ff_hot | trimmed +20% | 1.20 | 90 | fine rate | 1 | +0 | 1.22 us, -35943 ppm | 16 | 26.9 us | 38 |  | no, 44612 ppm |  |
| ff_hot | trimmed +20% | 1.20 | 90 | hold | 1 | +0 | 1.22 us, -35943 ppm | 48 | 26.9 us | 30 |  | no, 44612 ppm |  |
| ff_hot | trimmed +20% | 1.20 | 100 | fine rate | 1 | +0 | 1.19 us, -33868 ppm | 10 | 26.9 us | 36 |  | no, 42699 ppm |  |
| ff_hot | trimmed +20% | 1.20 | 100 | hold | 1 | +0 | 1.19 us, -33868 ppm | 42 | 26.9 us | 30 |  | no, 42699 ppm |  |
| ff_hot | trimmed +20% | 1.20 | 110 | fine rate | 1 | +0 | 1.16 us, -31808 ppm | 10 | 26.9 us | 35 |  | no, 41506 ppm |  |
| ff_hot | trimmed +20% | 1.20 | 110 | hold | 1 | +0 | 1.16 us, -31808 ppm | 36 | 26.9 us | 43 |  | no, 41506 ppm |  |
| ff_hot | trimmed +20% | 1.20 | 120 | fine rate | 1 | +0 | 1.14 us, -29748 ppm | 8 | 26.8 us | 32 |  | no, 39073 ppm |  |
| ff_hot | trimmed +20% | 1.20 | 120 | hold | 1 | +0 | 1.14 us, -29748 ppm | 24 | 26.8 us | 42 |  | no, 39073 ppm |  |
| ff_hot | trimmed +20% | 1.20 | 130 | fine rate | 1 | +0 | 1.11 us, -27688 ppm | 6 | 26.8 us | 32 |  | no, 38397 ppm |  |
| ff_hot | trimmed +20% | 1.20 | 130 | hold | 1 | +0 | 1.11 us, -27688 ppm | 12 | 26.8 us | 28 |  | no, 38397 ppm |  |
| ff_hot | trimmed +30% | 1.30 | 90 | fine rate | 1 | +0 | none | 0 | not by 30 us | 27 |  | too few |  |
| ff_hot | trimmed +30% | 1.30 | 90 | hold | 1 | +0 | none | 0 | not by 30 us | 27 |  | too few |  |
| ff_hot | trimmed +30% | 1.30 | 100 | fine rate | 1 | +0 | none | 0 | not by 30 us | 27 |  | too few |  |
| ff_hot | trimmed +30% | 1.30 | 100 | hold | 1 | +0 | none | 0 | not by 30 us | 27 |  | too few |  |
| ff_hot | trimmed +30% | 1.30 | 110 | fine rate | 1 | +0 | none | 0 | not by 30 us | 27 |  | too few |  |
| ff_hot | trimmed +30% | 1.30 | 110 | hold | 1 | +0 | none | 0 | not by 30 us | 27 |  | too few |  |
| ff_hot | trimmed +30% | 1.30 | 120 | fine rate | 1 | +0 | none | 0 | not by 30 us | 27 |  | too few |  |
| ff_hot | trimmed +30% | 1.30 | 120 | hold | 1 | +0 | none | 0 | not by 30 us | 27 |  | too few |  |
| ff_hot | trimmed +30% | 1.30 | 130 | fine rate | 1 | +0 | none | 0 | not by 30 us | 27 |  | too few |  |
| ff_hot | trimmed +30% | 1.30 | 130 | hold | 1 | +0 | none | 0 | not by 30 us | 27 |  | too few |  |
