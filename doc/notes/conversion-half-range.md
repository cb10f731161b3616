# conversion at tt reads half the range short

In the CI run of commit 119ea81 (schematic, code 8) conversion at tt read the 0.2 ns intervals
right but every 1.3 ns and 2.4 ns interval 32 LSB short, at all four start phases, with no word
flagged:

| Interval (LSB) | Codes read |
|---|---|
| 5.12 | 5, 5, 5, 5 |
| 33.28 | 1, 1, 1, 2 |
| 61.44 | 29, 29, 30, 30 |

The loop was locked (-5.4 ps from T at the first start), and conversion at ff_hot read within
0.723 LSB. The CI run of commit af5c8a7, before the strings went from L 9.75 to L 20 um and the
phase detector's precharge changed, read 0.561 LSB at tt. An error of exactly half the range
means that the stop bank's word was resolved at the wrong front of its thermometer pattern, as
if every bit were inverted, while the start bank's word was right. The conversions are packed one a period from 60.1 ns (start, then stop 0.2, 1.3 or 2.4 ns
later), and the code outputs of the run show the error appear between the fourth and the fifth
conversion and stay for every later one: conversion 4 holds the previous code (5) until 0.5 ns after its stop and reads 1
from 0.7 ns on. A state that flips once and stays (the stop bank's toggle flop, or which front the
decoder takes) fits that better than a misreading of each word. The cause has not been looked
for further. The first things to check are the phases' duty cycle and slope at the stop bank's
inputs with the slower L 20 string nodes, and the words that the two banks latched
(conversions.txt of the run). conversion_typical and conversion at tt stand in signoff/pending
with this case.
