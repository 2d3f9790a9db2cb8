# Halves paired by the smaller count

The first pairing rule for the halves of a verifying or gain count kept the smaller of two halves that disagreed by more than two counts and counted once more, on the reasoning that a missing reference edge only ever lengthens a half. In case trim_saturated of the logic bench (typical set, oscillator gain scaled by fifty about VDD/2) no trim ended within 40 us of the release. At fifty times the gain the forced node's last few millivolts of settling are worth tens of counts, so the first half at 5VDD/8 came out low, every later half lay more than two counts above the one kept, and the count never completed.

The rule now pairs a half with either of the two halves before it: a half within two counts of the last or of the one before completes the count with it, and a half that matches neither replaces the older of the two. One long half, in either position, costs one more half, and a count that is still moving completes as soon as two halves in a row agree. With it the trim at fifty times the gain ended at code 1, 35.68 us after the release, against 31.72 us at half the gain, the difference being the extra halves. The measurement code that judges the logic bench's trims (paired_total in verif/measure.py) follows the same rule, with tests of the long half in either position and of a settling count.
