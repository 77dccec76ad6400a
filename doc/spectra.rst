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
typical    50u   68.2   31.3     25.8   31.1    31.5       42.6     0.28         0.6
typical    500u  65.7   29.8     28.1   16.8    17.6       30.3     0.31         0.4
slow_cold  50u   63.6   27.1     26.5   31.0    31.0       42.2     0.27         0.4
slow_cold  500u  55.9   24.7     23.0   19.3    16.9       29.5     0.17         0.5
fast_hot   50u   61.4   35.2     23.7   26.5    30.3       40.7     0.48         1.6
fast_hot   500u  52.8   32.5     28.7   18.5    18.5       30.6     0.19         0.5
=========  ====  =====  =======  =====  ======  =========  =======  ===========  ==============

.. image:: spectra.png
   :width: 90%

2 Rectifier ripple
------------------

The full-wave shape is a rectified 13.56 MHz carrier, 100 mV peak to peak at 27.12 MHz, whose rail dips by 50 mV and whose ripple shrinks by 10 % in the low half of a 100 kHz ASK square wave. The half-wave shape is 100 mV peak to peak at the carrier. The following table gives the ripple at the input pin and the output, and the rejection of each line.

=========  ====  ============  =============  ============  ======  ============  =============  ============
Corner     Load  Full in mVpp  Full out mVpp  27.12 MHz dB  ASK dB  Half in mVpp  Half out mVpp  13.56 MHz dB
=========  ====  ============  =============  ============  ======  ============  =============  ============
typical    50u   137.3         5.28           31.4          31.1    99.9          3.79           30.6
typical    500u  137.0         14.15          17.6          29.7    101.4         18.41          15.4
slow_cold  50u   137.2         7.37           30.9          26.9    99.9          4.14           30.3
slow_cold  500u  136.2         18.61          16.9          24.3    101.1         18.02          16.4
fast_hot   50u   137.3         6.04           30.4          35.0    99.9          5.03           27.7
fast_hot   500u  137.4         12.46          18.5          32.4    101.1         15.78          16.9
=========  ====  ============  =============  ============  ======  ============  =============  ============

3 Validity
----------

The model follows the transistors within the deviations of the first table, and the model bench holds it within 3 dB of them from 1 to 10 MHz at its own load and at 1 MHz at the other load. Above 10 MHz no row holds it, and the rejection passes through notches where a small error in the OTA's supply path moves the figure by several decibels.
