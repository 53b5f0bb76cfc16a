# band_search: cal_fail set while band 0 bracketed 3.2 GHz

Cause: when no band was fast at DAC mid code, the search judged band 0 at mid code: more than
SEARCH_TOL (2 counts, 6.25 MHz) slow there was taken as "every band too slow", and likewise
band 31 more than 2 counts fast as "every band too fast". A band's fine-tune range is about
+-20 MHz around its mid code, so a band 0 at 3.173 to 3.214 GHz, which brackets 3.2 GHz, set
cal_fail.

Seen: the logic bench's case band0_just_inside (every band scaled so that band 0 at DAC code 255
is 3.2 GHz + 6.25 MHz) with the logic before the change: cal_fail = 1, never TUNE. Its case
calfail_fast_just_past (band 31 at code 0 at 3.2 GHz + 6.25 MHz) read STATUS[5] = 0 (no
direction was kept).

Fix: the end band is probed again at the DAC's end code (band 0 at code 255, band 31 at code 0,
after the DAC's settling wait), and cal_fail is set only when it does not reach 3.2 GHz there;
STATUS[5] (cal_fast) keeps the direction; SEARCH_TOL (register 12) is gone. With the change the
four cases at two counts inside and past the threshold, both ways, give the flag, the end band
and the direction expected (band0_just_inside and band31_just_inside lock in band 0 and 31); the
unit bench's table cases at 5 MHz inside and past the end codes pass.
