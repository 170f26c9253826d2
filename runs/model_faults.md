Written by `make model-faults` on revision 7b8628d. Do not edit by hand.

# Planted model faults

Each patch of tests/faults/model was applied to a copy of the tree, and the model bench ran at tt in both modes. A fault is caught when a row is missed.

## a3_flipped

Deliberate test bug: the model takes a3 with its sign flipped in both modes, so its gain
expands with drive where the transistors compress.

Rows missed: 4.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain of the real-number model, fitted at this corner | at least 10 | 14.474 | dB | tt hg=0.0 | 14.474 | 16.296 | met |
| Model IIP3 against the transistor two-tone IIP3 | at most 1.5 | 0.0986 | dB | tt hg=1.0 | 0.019378 | 0.0986 | met |
| Small-signal gain of the real-number model, the datasheet's guaranteed gain | at least 11 | 14.474 | dB | tt hg=0.0 | 14.474 | 16.296 | met |
| Model small-signal gain less the transistors' one-tone gain at -40 dBm, in size | at most 0.2 | 0.0060622 | dB | tt hg=1.0 | 0.0052685 | 0.0060622 | met |
| Model small-signal gain less the transistors' one-tone gain at -40 dBm, in size in high gain | at most 0.2 | 0.0060622 | dB | tt hg=1.0 | 0.0052685 | 0.0060622 | met |
| Model noise figure less the transistors' .noise figure, in size | at most 0.2 | 0.020779 | dB | tt hg=0.0 | 0.020198 | 0.020779 | met |
| Model noise figure less the transistors' .noise figure, in size in high gain | at most 0.2 | 0.020779 | dB | tt hg=0.0 | 0.020198 | 0.020779 | met |
| Largest gain difference of the model over the transistors' one-tone sweep to 3 dB of compression | at most 0.5 | 1.3666 | dB | tt hg=0.0 | 0.62048 | 1.3666 | missed |
| Largest gain difference of the model over the transistors' one-tone sweep to 3 dB of compression in high gain | at most 0.5 | 1.3666 | dB | tt hg=0.0 | 0.62048 | 1.3666 | missed |
| Model input P1dB less the transistors', in size | at most 1 | 3.2323 | dB | tt hg=0.0 | 1.3181 | 3.2323 | missed |
| Model input P1dB less the transistors', in size in high gain | at most 1 | 3.2323 | dB | tt hg=0.0 | 1.3181 | 3.2323 | missed |
| Model gain less S21 at 2.0 and 2.9 GHz, the larger in size | at most 2 | 0.01722 | dB | tt hg=0.0 | 0.014237 | 0.01722 | met |
| Model gain less S21 at 2.0 and 2.9 GHz, the larger in size in high gain | at most 2 | 0.01722 | dB | tt hg=0.0 | 0.014237 | 0.01722 | met |
| Model gain in each state of a run through hg, en low and en high, against the transistors' gain of that state, the largest in size | at most 0.2 | 0.0060622 | dB | tt hg=1.0 | 0.0060548 | 0.0060622 | met |
| Model gain in each state of a run through hg, en low and en high, against the transistors' gain of that state, the largest in size in high gain | at most 0.2 | 0.0060622 | dB | tt hg=1.0 | 0.0060548 | 0.0060622 | met |
| Model time constants of hg and en against the transistors', the larger error | at most 10 | 1.7346 | % | tt hg=1.0 | 1.2632 | 1.7346 | met |
| Model time constants of hg and en against the transistors', the larger error in high gain | at most 10 | 1.7346 | % | tt hg=1.0 | 1.2632 | 1.7346 | met |
| Time constant of the gate and the supply current after hg changes, no tone | at most 0.5 | 0.24885 | us | tt hg=0.0 | 0.24885 | 0.24885 | met |
| Time constant of the gate and the supply current after en rises, no tone | at most 1 | 0.45911 | us | tt hg=0.0 | 0.45911 | 0.45911 | met |
| Model IIP3 against the transistor two-tone IIP3 in high gain | at most 1.5 | 0.0986 | dB | tt hg=1.0 | 0.019378 | 0.0986 | met |

## a3_zero

Deliberate test bug: the model drops a3 in both modes and keeps only its soft limit.

Rows missed: 6.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain of the real-number model, fitted at this corner | at least 10 | 14.472 | dB | tt hg=0.0 | 14.472 | 16.294 | met |
| Model IIP3 against the transistor two-tone IIP3 | at most 1.5 | 23.906 | dB | tt hg=0.0 | 17.367 | 23.906 | missed |
| Small-signal gain of the real-number model, the datasheet's guaranteed gain | at least 11 | 14.472 | dB | tt hg=0.0 | 14.472 | 16.294 | met |
| Model small-signal gain less the transistors' one-tone gain at -40 dBm, in size | at most 0.2 | 0.0046844 | dB | tt hg=1.0 | 0.0031266 | 0.0046844 | met |
| Model small-signal gain less the transistors' one-tone gain at -40 dBm, in size in high gain | at most 0.2 | 0.0046844 | dB | tt hg=1.0 | 0.0031266 | 0.0046844 | met |
| Model noise figure less the transistors' .noise figure, in size | at most 0.2 | 0.020779 | dB | tt hg=0.0 | 0.020198 | 0.020779 | met |
| Model noise figure less the transistors' .noise figure, in size in high gain | at most 0.2 | 0.020779 | dB | tt hg=0.0 | 0.020198 | 0.020779 | met |
| Largest gain difference of the model over the transistors' one-tone sweep to 3 dB of compression | at most 0.5 | 0.755 | dB | tt hg=0.0 | 0.3103 | 0.755 | missed |
| Largest gain difference of the model over the transistors' one-tone sweep to 3 dB of compression in high gain | at most 0.5 | 0.755 | dB | tt hg=0.0 | 0.3103 | 0.755 | missed |
| Model input P1dB less the transistors', in size | at most 1 | 2.3914 | dB | tt hg=0.0 | 0.85308 | 2.3914 | missed |
| Model input P1dB less the transistors', in size in high gain | at most 1 | 2.3914 | dB | tt hg=0.0 | 0.85308 | 2.3914 | missed |
| Model gain less S21 at 2.0 and 2.9 GHz, the larger in size | at most 2 | 0.018939 | dB | tt hg=0.0 | 0.015391 | 0.018939 | met |
| Model gain less S21 at 2.0 and 2.9 GHz, the larger in size in high gain | at most 2 | 0.018939 | dB | tt hg=0.0 | 0.015391 | 0.018939 | met |
| Model gain in each state of a run through hg, en low and en high, against the transistors' gain of that state, the largest in size | at most 0.2 | 0.0046844 | dB | tt hg=1.0 | 0.004677 | 0.0046844 | met |
| Model gain in each state of a run through hg, en low and en high, against the transistors' gain of that state, the largest in size in high gain | at most 0.2 | 0.0046844 | dB | tt hg=1.0 | 0.004677 | 0.0046844 | met |
| Model time constants of hg and en against the transistors', the larger error | at most 10 | 1.7339 | % | tt hg=1.0 | 1.2626 | 1.7339 | met |
| Model time constants of hg and en against the transistors', the larger error in high gain | at most 10 | 1.7339 | % | tt hg=1.0 | 1.2626 | 1.7339 | met |
| Time constant of the gate and the supply current after hg changes, no tone | at most 0.5 | 0.24885 | us | tt hg=0.0 | 0.24885 | 0.24885 | met |
| Time constant of the gate and the supply current after en rises, no tone | at most 1 | 0.45911 | us | tt hg=0.0 | 0.45911 | 0.45911 | met |
| Model IIP3 against the transistor two-tone IIP3 in high gain | at most 1.5 | 23.906 | dB | tt hg=0.0 | 17.367 | 23.906 | missed |

## hg_inverted

Deliberate test bug: the model decodes hg inverted, taking the high-gain set when hg is
low, and swaps the two time constants of a mode change.

Rows missed: 12.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain of the real-number model, fitted at this corner | at least 10 | 14.47 | dB | tt hg=1.0 | 14.47 | 16.293 | met |
| Model IIP3 against the transistor two-tone IIP3 | at most 1.5 | 2.0665 | dB | tt hg=1.0 | 1.7524 | 2.0665 | missed |
| Small-signal gain of the real-number model, the datasheet's guaranteed gain | at least 11 | 14.47 | dB | tt hg=1.0 | 14.47 | 16.293 | met |
| Model small-signal gain less the transistors' one-tone gain at -40 dBm, in size | at most 0.2 | 1.8241 | dB | tt hg=0.0 | 1.8198 | 1.8241 | missed |
| Model small-signal gain less the transistors' one-tone gain at -40 dBm, in size in high gain | at most 0.2 | 1.8241 | dB | tt hg=0.0 | 1.8198 | 1.8241 | missed |
| Model noise figure less the transistors' .noise figure, in size | at most 0.2 | 0.65351 | dB | tt hg=0.0 | 0.49502 | 0.65351 | missed |
| Model noise figure less the transistors' .noise figure, in size in high gain | at most 0.2 | 0.65351 | dB | tt hg=0.0 | 0.49502 | 0.65351 | missed |
| Largest gain difference of the model over the transistors' one-tone sweep to 3 dB of compression | at most 0.5 | 1.9355 | dB | tt hg=0.0 | 1.9016 | 1.9355 | missed |
| Largest gain difference of the model over the transistors' one-tone sweep to 3 dB of compression in high gain | at most 0.5 | 1.9355 | dB | tt hg=0.0 | 1.9016 | 1.9355 | missed |
| Model input P1dB less the transistors', in size | at most 1 | 0.071873 | dB | tt hg=0.0 | 0.0060665 | 0.071873 | met |
| Model input P1dB less the transistors', in size in high gain | at most 1 | 0.071873 | dB | tt hg=0.0 | 0.0060665 | 0.071873 | met |
| Model gain less S21 at 2.0 and 2.9 GHz, the larger in size | at most 2 | 1.5468 | dB | tt hg=0.0 | 1.5461 | 1.5468 | met |
| Model gain less S21 at 2.0 and 2.9 GHz, the larger in size in high gain | at most 2 | 1.5468 | dB | tt hg=0.0 | 1.5461 | 1.5468 | met |
| Model gain in each state of a run through hg, en low and en high, against the transistors' gain of that state, the largest in size | at most 0.2 | 1.8241 | dB | tt hg=0.0 | 1.8241 | 1.8241 | missed |
| Model gain in each state of a run through hg, en low and en high, against the transistors' gain of that state, the largest in size in high gain | at most 0.2 | 1.8241 | dB | tt hg=0.0 | 1.8241 | 1.8241 | missed |
| Model time constants of hg and en against the transistors', the larger error | at most 10 | 88.171 | % | tt hg=0.0 | 81.41 | 88.171 | missed |
| Model time constants of hg and en against the transistors', the larger error in high gain | at most 10 | 88.171 | % | tt hg=0.0 | 81.41 | 88.171 | missed |
| Time constant of the gate and the supply current after hg changes, no tone | at most 0.5 | 0.24885 | us | tt hg=0.0 | 0.24885 | 0.24885 | met |
| Time constant of the gate and the supply current after en rises, no tone | at most 1 | 0.45911 | us | tt hg=0.0 | 0.45911 | 0.45911 | met |
| Model IIP3 against the transistor two-tone IIP3 in high gain | at most 1.5 | 2.0665 | dB | tt hg=1.0 | 1.7524 | 2.0665 | missed |

## noise_removed

Deliberate test bug: the model adds no noise of its own in either mode.

Rows missed: 2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain of the real-number model, fitted at this corner | at least 10 | 14.47 | dB | tt hg=0.0 | 14.47 | 16.293 | met |
| Model IIP3 against the transistor two-tone IIP3 | at most 1.5 | 0.25479 | dB | tt hg=1.0 | 0.05934 | 0.25479 | met |
| Small-signal gain of the real-number model, the datasheet's guaranteed gain | at least 11 | 14.47 | dB | tt hg=0.0 | 14.47 | 16.293 | met |
| Model small-signal gain less the transistors' one-tone gain at -40 dBm, in size | at most 0.2 | 0.0033066 | dB | tt hg=1.0 | 0.00098481 | 0.0033066 | met |
| Model small-signal gain less the transistors' one-tone gain at -40 dBm, in size in high gain | at most 0.2 | 0.0033066 | dB | tt hg=1.0 | 0.00098481 | 0.0033066 | met |
| Model noise figure less the transistors' .noise figure, in size | at most 0.2 | 2.4516 | dB | tt hg=0.0 | 2.3565 | 2.4516 | missed |
| Model noise figure less the transistors' .noise figure, in size in high gain | at most 0.2 | 2.4516 | dB | tt hg=0.0 | 2.3565 | 2.4516 | missed |
| Largest gain difference of the model over the transistors' one-tone sweep to 3 dB of compression | at most 0.5 | 0.051682 | dB | tt hg=1.0 | 0.030369 | 0.051682 | met |
| Largest gain difference of the model over the transistors' one-tone sweep to 3 dB of compression in high gain | at most 0.5 | 0.051682 | dB | tt hg=1.0 | 0.030369 | 0.051682 | met |
| Model input P1dB less the transistors', in size | at most 1 | 0.14749 | dB | tt hg=1.0 | 0.081681 | 0.14749 | met |
| Model input P1dB less the transistors', in size in high gain | at most 1 | 0.14749 | dB | tt hg=1.0 | 0.081681 | 0.14749 | met |
| Model gain less S21 at 2.0 and 2.9 GHz, the larger in size | at most 2 | 0.020658 | dB | tt hg=0.0 | 0.016544 | 0.020658 | met |
| Model gain less S21 at 2.0 and 2.9 GHz, the larger in size in high gain | at most 2 | 0.020658 | dB | tt hg=0.0 | 0.016544 | 0.020658 | met |
| Model gain in each state of a run through hg, en low and en high, against the transistors' gain of that state, the largest in size | at most 0.2 | 0.0033066 | dB | tt hg=1.0 | 0.0032992 | 0.0033066 | met |
| Model gain in each state of a run through hg, en low and en high, against the transistors' gain of that state, the largest in size in high gain | at most 0.2 | 0.0033066 | dB | tt hg=1.0 | 0.0032992 | 0.0033066 | met |
| Model time constants of hg and en against the transistors', the larger error | at most 10 | 1.7331 | % | tt hg=1.0 | 1.2619 | 1.7331 | met |
| Model time constants of hg and en against the transistors', the larger error in high gain | at most 10 | 1.7331 | % | tt hg=1.0 | 1.2619 | 1.7331 | met |
| Time constant of the gate and the supply current after hg changes, no tone | at most 0.5 | 0.24885 | us | tt hg=0.0 | 0.24885 | 0.24885 | met |
| Time constant of the gate and the supply current after en rises, no tone | at most 1 | 0.45911 | us | tt hg=0.0 | 0.45911 | 0.45911 | met |
| Model IIP3 against the transistor two-tone IIP3 in high gain | at most 1.5 | 0.25479 | dB | tt hg=1.0 | 0.05934 | 0.25479 | met |

## output_scaled

Deliberate test bug: the model scales its output by 0.85, 1.41 dB of gain lost in every
mode.

Rows missed: 8.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain of the real-number model, fitted at this corner | at least 10 | 13.058 | dB | tt hg=0.0 | 13.058 | 14.881 | met |
| Model IIP3 against the transistor two-tone IIP3 | at most 1.5 | 0.25479 | dB | tt hg=1.0 | 0.05934 | 0.25479 | met |
| Small-signal gain of the real-number model, the datasheet's guaranteed gain | at least 11 | 13.058 | dB | tt hg=0.0 | 13.058 | 14.881 | met |
| Model small-signal gain less the transistors' one-tone gain at -40 dBm, in size | at most 0.2 | 1.4106 | dB | tt hg=0.0 | 1.4083 | 1.4106 | missed |
| Model small-signal gain less the transistors' one-tone gain at -40 dBm, in size in high gain | at most 0.2 | 1.4106 | dB | tt hg=0.0 | 1.4083 | 1.4106 | missed |
| Model noise figure less the transistors' .noise figure, in size | at most 0.2 | 0.53664 | dB | tt hg=0.0 | 0.51999 | 0.53664 | missed |
| Model noise figure less the transistors' .noise figure, in size in high gain | at most 0.2 | 0.53664 | dB | tt hg=0.0 | 0.51999 | 0.53664 | missed |
| Largest gain difference of the model over the transistors' one-tone sweep to 3 dB of compression | at most 0.5 | 1.4633 | dB | tt hg=1.0 | 1.442 | 1.4633 | missed |
| Largest gain difference of the model over the transistors' one-tone sweep to 3 dB of compression in high gain | at most 0.5 | 1.4633 | dB | tt hg=1.0 | 1.442 | 1.4633 | missed |
| Model input P1dB less the transistors', in size | at most 1 | 0.14749 | dB | tt hg=1.0 | 0.081681 | 0.14749 | met |
| Model input P1dB less the transistors', in size in high gain | at most 1 | 0.14749 | dB | tt hg=1.0 | 0.081681 | 0.14749 | met |
| Model gain less S21 at 2.0 and 2.9 GHz, the larger in size | at most 2 | 1.4323 | dB | tt hg=0.0 | 1.4282 | 1.4323 | met |
| Model gain less S21 at 2.0 and 2.9 GHz, the larger in size in high gain | at most 2 | 1.4323 | dB | tt hg=0.0 | 1.4282 | 1.4323 | met |
| Model gain in each state of a run through hg, en low and en high, against the transistors' gain of that state, the largest in size | at most 0.2 | 1.4109 | dB | tt hg=1.0 | 1.4108 | 1.4109 | missed |
| Model gain in each state of a run through hg, en low and en high, against the transistors' gain of that state, the largest in size in high gain | at most 0.2 | 1.4109 | dB | tt hg=1.0 | 1.4108 | 1.4109 | missed |
| Model time constants of hg and en against the transistors', the larger error | at most 10 | 1.7331 | % | tt hg=1.0 | 1.2619 | 1.7331 | met |
| Model time constants of hg and en against the transistors', the larger error in high gain | at most 10 | 1.7331 | % | tt hg=1.0 | 1.2619 | 1.7331 | met |
| Time constant of the gate and the supply current after hg changes, no tone | at most 0.5 | 0.24885 | us | tt hg=0.0 | 0.24885 | 0.24885 | met |
| Time constant of the gate and the supply current after en rises, no tone | at most 1 | 0.45911 | us | tt hg=0.0 | 0.45911 | 0.45911 | met |
| Model IIP3 against the transistor two-tone IIP3 in high gain | at most 1.5 | 0.25479 | dB | tt hg=1.0 | 0.05934 | 0.25479 | met |
