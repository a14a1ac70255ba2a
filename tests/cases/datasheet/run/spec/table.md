| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| One spot at 10 nA stepped across all sixteen pixels, worst deviation from the best-fit line | at most 0.3 | 0.013149 | px | ss_cold | 0.012555 | 0.013149 | met on the schematic |
| Offset after trim under uniform 10 nA light | at least -0.06, at most 0.06 | -0.013703 | px | tt sample 2 | -0.013703 | 0.00441 | met on the schematic |
| Untrimmed offset under uniform 10 nA light, mean plus and minus three sigma | at least -0.5, at most 0.5 | 0.27 | px | tt, 3sigma of 3 samples | -0.22 | 0.27 | met on the schematic (stretch) |
| Offset with the trim code held, uniform 1, 10 and 100 nA light | at least -0.3, at most 0.3 | -0.142 | px | ss_cold sample 2 | -0.142 | 0.031 | met on the schematic |
| Offset of a spot on pixels 8 and 9 at 10 nA each with the trim code held, mean plus and minus three sigma | at least -0.3, at most 0.3 | -0.21 | px | tt, 3sigma of 3 samples | -0.21 | 0.18 | met on the schematic (stretch) |
| Largest gap between the model's and the transistors' two-spot error curves | at most 0.1 |  | px |  |  |  | not measured |
| Shift of vC under one 1 nA spot when vc sinks the largest allowed DC load of 10 pA | at most 0.05 | 0.0157 | px | ff_hot | 0.0102 | 0.0157 | met on the schematic |
| 50 nA on pixel 8 with a 90 nA stray spot on pixel 15, then on pixel 1, window on pixels 5 to 11, worst distance from pixel 8's reading alone | at most 0.05 | 0.0158 | px | ff_hot | 0.0009 | 0.0158 | met on the schematic |
