# Comparator offset sizing

The first sizing (nfet_01v8_lvt pair W=4 L=0.5, latch devices W=1 L=0.3) gave an offset sigma of 11.2 mV over 30 mismatch samples at tt (comparator bench). The kit gives a threshold mismatch slope of 5.46 mV·µm for nfet_01v8_lvt, 3.36 mV·µm for nfet_01v8 and 5.86 mV·µm for pfet_01v8, and the latch devices at 0.3 µm² were the largest part. A second sizing (pair W=12 L=1, latch W=3 L=0.5) gave 2.6 mV at tt, and 3.7 mV at ff once the latch pfets became pfet_01v8_lvt, because the pair runs in strong inversion at the 1.18 V common mode of ff. The pair is now W=24 L=1 (1.6 mV for the pair alone), the latch nfets W=4 L=1 and the latch pfets pfet_01v8_lvt W=4 L=1. Over 30 samples this gives 1.85 mV at tt, 1.59 mV at ss and 2.44 mV at ff.
