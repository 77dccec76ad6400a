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
typical    50u   68.1   31.3     26.5   31.9    31.7       43.4     0.22         0.7
typical    500u  65.6   29.8     28.9   18.3    17.6       31.0     0.32         0.5
slow_cold  50u   63.6   27.1     27.5   32.1    31.1       42.7     0.23         0.5
slow_cold  500u  55.8   24.7     23.2   21.7    16.9       30.0     0.17         0.7
fast_hot   50u   61.4   35.2     24.1   27.1    30.7       41.5     0.45         1.7
fast_hot   500u  52.8   32.5     29.4   20.0    18.8       31.6     0.18         0.6
=========  ====  =====  =======  =====  ======  =========  =======  ===========  ==============

.. image:: spectra.png
   :width: 90%

2 Rectifier ripple
------------------

The full-wave shape is a rectified 13.56 MHz carrier, 100 mV peak to peak at 27.12 MHz, whose rail dips by 50 mV and whose ripple shrinks by 10 % in the low half of a 100 kHz ASK square wave. The half-wave shape is 100 mV peak to peak at the carrier. The following table gives the ripple at the input pin and the output, and the rejection of each line.

=========  ====  ============  =============  ============  ======  ============  =============  ============
Corner     Load  Full in mVpp  Full out mVpp  27.12 MHz dB  ASK dB  Half in mVpp  Half out mVpp  13.56 MHz dB
=========  ====  ============  =============  ============  ======  ============  =============  ============
typical    50u   137.3         5.17           31.6          31.1    99.9          3.61           31.3
typical    500u  136.8         14.01          17.6          29.7    101.2         16.83          16.3
slow_cold  50u   137.2         7.24           31.1          26.9    99.9          3.93           31.0
slow_cold  500u  136.1         18.58          16.9          24.3    100.9         16.95          17.2
fast_hot   50u   137.3         5.77           30.7          35.1    99.8          4.77           28.3
fast_hot   500u  137.2         12.13          18.8          32.4    100.9         14.20          17.9
=========  ====  ============  =============  ============  ======  ============  =============  ============

3 Validity
----------

The model follows the transistors within the deviations of the first table, and the model bench holds it within 3 dB of them from 1 to 10 MHz at its own load and at 1 MHz at the other load. Above 10 MHz no row holds it, and the rejection passes through notches where a small error in the OTA's supply path moves the figure by several decibels.
