.. made by: make spectra

Supply ripple spectra of the regulator model
============================================

The spectra come from the Verilog-A model, fitted at each corner and load from the block simulations of the model bench, in the frame of the psrr bench: the rail behind 20 ohm with 50 pF at the input pin, a 50 pF MIM load and an ideal load current. PSRR is referred to the input pin.

1 Rejection against frequency
------------------------------

The following table gives the model's PSRR in dB at marked frequencies, and its largest distance from the transistors of the same fit run below and above 1 MHz.

=========  ====  =====  =======  =====  ======  =========  =======  ===========  ==============
Corner     Load  1 kHz  100 kHz  1 MHz  10 MHz  27.12 MHz  100 MHz  Dev. <1 MHz  Dev. 1-100 MHz
=========  ====  =====  =======  =====  ======  =========  =======  ===========  ==============
typical    50u   67.9   28.6     15.9   42.5    32.9       43.0     0.08         2.9
typical    500u  65.9   27.1     15.0   21.0    18.7       30.4     0.08         0.9
slow_cold  50u   64.1   25.3     14.7   41.7    32.2       42.5     0.05         2.6
slow_cold  500u  57.2   23.2     12.8   18.4    17.3       29.4     0.07         0.5
fast_hot   50u   53.2   35.8     22.2   30.6    23.7       34.5     0.03         2.4
fast_hot   500u  50.3   31.4     17.8   19.4    17.8       29.0     0.03         0.9
=========  ====  =====  =======  =====  ======  =========  =======  ===========  ==============

.. image:: spectra.png
   :width: 90%

2 Rectifier ripple
------------------

The full-wave shape is a rectified 13.56 MHz carrier, 100 mV peak to peak at 27.12 MHz, whose rail dips by 50 mV and whose ripple shrinks by 10 % in the low half of a 100 kHz ASK square wave. The half-wave shape is 100 mV peak to peak at the carrier. The following table gives the ripple at the input pin and the output, and the rejection of each line.

=========  ====  ============  =============  ============  ======  ============  =============  ============
Corner     Load  Full in mVpp  Full out mVpp  27.12 MHz dB  ASK dB  Half in mVpp  Half out mVpp  13.56 MHz dB
=========  ====  ============  =============  ============  ======  ============  =============  ============
typical    50u   137.2         12.95          32.9          28.5    99.7          1.46           44.0
typical    500u  136.3         22.62          18.7          27.0    99.8          6.82           30.2
slow_cold  50u   137.1         15.73          32.2          25.2    99.7          1.72           41.4
slow_cold  500u  135.8         28.68          17.2          23.1    99.6          9.40           23.7
fast_hot   50u   136.8         11.00          23.7          35.8    99.7          4.07           35.7
fast_hot   500u  136.2         19.82          17.8          31.4    99.6          8.03           27.6
=========  ====  ============  =============  ============  ======  ============  =============  ============

3 Validity
----------

The model follows the transistors within the deviations of the first table. Above a few megahertz the rejection passes through notches, where a small error in the OTA's supply path moves the figure by several decibels.
