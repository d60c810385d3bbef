Corners and mismatch
====================

The tables below are written by ``make corners`` and ``make mismatch``, outside CI. A missed row
stays in the table with its figure.

Crossings
---------

Each block's shortest bench at the crossings beyond the five corners: fast MOS at 1.08 V, slow
MOS at 1.32 V, and the passives against the MOS corner, all at -40 and 125 C.

This table was typed from the run folders of the first ``make corners`` run on 2026-12-25
(``signoff sim build/crossings/crossings.toml startup pd wake tune --corner ... --samples 0 -j 7
--out build/crossings/run``, on the drawn core of commit e21e10c and its extraction). That run
shared the machine with two others, and the wake runs at six crossings hit signoff's 30-minute
limit, so their figures are missing. The next complete run replaces this table with the
generated one.

============  ========  =====  ==========  ==========  ========  ========  =========  =========
crossing      gm_ratio  i_ua   f_low_ghz   f_high_ghz  step_max  step_min  swing_mvpp  settle_ns
============  ========  =====  ==========  ==========  ========  ========  =========  =========
ff_low_hot    3.165     0.219  5.056       5.640       1.71      1.45      785        77.4
ff_low_cold   6.416     0.012  4.955       5.486       1.59      1.34      834        timed out
ss_high_hot   2.970     0.126  4.861       5.552       2.12      1.74      923        83.4
ss_high_cold  6.219     0.011  4.785       5.412       1.96      1.61      972        timed out
ss_bcs_hot    3.219     0.042  5.138       5.748       1.76      1.48      818        timed out
ss_bcs_cold   6.699     0.001  5.048       5.598       1.63      1.37      838        timed out
ff_wcs_hot    2.883     0.310  4.792       5.454       2.06      1.69      898        timed out
ff_wcs_cold   5.777     0.042  4.716       **5.324**   1.93      1.59      979        timed out
============  ========  =====  ==========  ==========  ========  ========  =========  =========

Every figure meets its row but code 7 at ff_wcs_cold, 5.324 GHz against at least 5.35, which
stands on the pending list. Code 0 at ss_bcs_hot is 5.138 GHz against at most 5.15. The wake
runs that finished gave READY at 359.0 ns and a carrier of 5.382 GHz (ff_low_hot) and 5.251 GHz
(ss_high_hot) at code 4. The stress figure stayed at or below 1.444 V (ss_high_cold).

Mismatch
--------

Not run on this design. ``make mismatch`` (30 samples of tune and startup at typ, fast_hot,
fast_cold and slow_hot, about 250 runs) was started on an earlier tail and stopped to free the
machine for the clean-clone CI run, so no figure of it is reported. The sign-off's own
mismatch rows (4 samples of tune and 10 of startup at each corner) are in the README.
