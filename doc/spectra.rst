.. made by: make spectra

Supply ripple spectra of the regulator model
============================================

The spectra come from the Verilog-A model, fitted at each corner and load from the block simulations of the model bench, in the frame of the psrr bench: the rail behind 20 ohm with 50 pF at the input pin, a 50 pF MIM load and an ideal load current. PSRR is referred to the input pin. Every card used here met each of the model bench's rows in the same run, and a run in which any card misses one writes no spectra.

1 Rejection against frequency
------------------------------

The following table gives the model's PSRR in dB at marked frequencies, and its largest distance from the transistors of the same fit run below and above 1 MHz.

=========  ====  =====  =======  =====  ======  =========  =======  ===========  ==============
Corner     Load  1 kHz  100 kHz  1 MHz  10 MHz  27.12 MHz  100 MHz  Dev. <1 MHz  Dev. 1-100 MHz
=========  ====  =====  =======  =====  ======  =========  =======  ===========  ==============
typical    50u   67.9   28.6     15.9   42.5    32.9       43.0     0.08         5.2
typical    500u  65.9   27.1     15.0   21.0    18.8       30.4     0.08         1.4
slow_cold  50u   64.1   25.3     14.7   41.6    32.2       42.5     0.05         9.6
slow_cold  500u  57.2   23.2     12.8   18.4    17.3       29.3     0.07         0.8
fast_hot   50u   53.4   35.8     22.2   30.6    23.7       34.6     0.03         2.4
fast_hot   500u  51.2   31.4     17.8   19.5    17.9       29.2     0.04         1.0
=========  ====  =====  =======  =====  ======  =========  =======  ===========  ==============

.. image:: spectra.png
   :width: 90%

2 Rectifier ripple
------------------

The full-wave shape is a rectified 13.56 MHz carrier, 100 mV peak to peak at 27.12 MHz, whose rail dips by 50 mV and whose ripple shrinks by 10 % in the low half of a 100 kHz ASK square wave. The half-wave shape is 100 mV peak to peak at the carrier. The following table gives the ripple at the input pin and the output, and the rejection of each line.

=========  ====  ============  =============  ============  ======  ============  =============  ============
Corner     Load  Full in mVpp  Full out mVpp  27.12 MHz dB  ASK dB  Half in mVpp  Half out mVpp  13.56 MHz dB
=========  ====  ============  =============  ============  ======  ============  =============  ============
typical    50u   137.2         12.96          32.9          28.5    99.7          1.46           44.0
typical    500u  136.2         22.72          18.7          26.9    99.7          6.83           30.1
slow_cold  50u   137.1         15.83          32.1          25.1    99.7          1.73           41.4
slow_cold  500u  135.6         29.22          17.2          22.8    99.4          9.40           23.7
fast_hot   50u   136.7         10.97          23.8          35.8    99.7          4.05           35.7
fast_hot   500u  136.2         19.74          17.9          31.3    99.6          7.79           28.2
=========  ====  ============  =============  ============  ======  ============  =============  ============

3 Validity
----------

The model follows the transistors within the deviations of the first table, and the model bench holds it within 3 dB of them from 1 to 10 MHz at its own load and at 1 MHz at the other load. Above 10 MHz no row holds it, and the rejection passes through notches where a small error in the OTA's supply path moves the figure by several decibels.
