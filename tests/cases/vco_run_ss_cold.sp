* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs
