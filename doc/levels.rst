Levels at the found trim code
=============================

The conversion bench converts its 8 levels at code centres with the trim at
mid-code (16). We also convert them once at each corner on the nominal
instance at the trim code that the trim bench finds for it, the nearest code
to its ideal_code.

The trim bench (``signoff sim signoff/piert.toml trim --corner CORNER --samples 0``)
found ideal codes of 15.94 at tt_27C_1v80, 15.98 at ss_n40C_1v62 and 15.85 at
ff_85C_1v98 with the long top switch, because the held plate leaves the
nominal instance's offset within 0.14 mV of zero. The nearest code is 16 at
every corner, so the run at the found code is the mid-code run itself, and no
other simulation was made. Its codes come from the conversion bench of the
clean-clone sign-off run on the extracted array.

=========  ==========  =====================  =====================  =====================
Level      Input       tt_27C_1v80            ss_n40C_1v62           ff_85C_1v98
(LSB)      (mV)        mid-code / found code  mid-code / found code  mid-code / found code
=========  ==========  =====================  =====================  =====================
2.5        11.72       2 / 2                  2 / 2                  2 / 2
37.5       175.78      37 / 37                37 / 37                37 / 37
64.5       302.34      64 / 64                64 / 64                64 / 64
100.5      471.09      100 / 100              100 / 100              100 / 100
127.5      597.66      127 / 127              127 / 127              127 / 127
128.5      602.34      128 / 128              128 / 128              128 / 128
191.5      897.66      191 / 191              191 / 191              191 / 191
253.5      1188.28     253 / 253              253 / 253              253 / 253
=========  ==========  =====================  =====================  =====================

A seeded instance carries up to several mV of offset and needs its own code.
The conversion bench takes it from ``PIERT_TRIM_CODE`` for such one-off runs.
