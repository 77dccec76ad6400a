model_agreement typical 0.0150 dB met
