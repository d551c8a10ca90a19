# ibias readings in uA at codes 8 and 24, and the code or error they must give.
# The target is 10 uA unless a case gives its own.
# A case with miss = "reason" is a known miss of the procedure, reported but not failing.
# The readings of a core current Ic follow Ic (20 + code) / 33.

[[case]]
name = "typical core"
readings = [[8, 8.4848], [24, 13.3333]]
code = 13

[[case]]
name = "typical core, readings in the other order"
readings = [[24, 13.3333], [8, 8.4848]]
code = 13

[[case]]
name = "core 30 % low"
readings = [[8, 5.9394], [24, 9.3333]]
code = 27

[[case]]
name = "core 45 % high"
readings = [[24, 19.3333], [8, 12.3030]]
code = 3

[[case]]
name = "readings of 7.6 and 12.4 uA"
readings = [[8, 7.6], [24, 12.4]]
code = 16

[[case]]
name = "answer at code 12.4 takes 12"
readings = [[8, 8.6420], [24, 13.5802]]
code = 12

[[case]]
name = "answer at code 12.6 takes 13"
readings = [[8, 8.5890], [24, 13.4969]]
code = 13

[[case]]
name = "core 55 % high still in range"
readings = [[8, 13.1515], [24, 20.6667]]
code = 1

[[case]]
name = "swapped readings"
readings = [[8, 12.4], [24, 7.6]]
error = "slope"

[[case]]
name = "equal readings"
readings = [[8, 10.0], [24, 10.0]]
error = "slope"

[[case]]
name = "reading at code 24 missing"
readings = [[8, 8.4848]]
error = "missing"

[[case]]
name = "no readings"
readings = []
error = "missing"

[[case]]
name = "garbled reading"
readings = [[8, "8.48e-6x"], [24, 13.3333]]
error = "not a number"

[[case]]
name = "empty reading"
readings = [[8, ""], [24, 13.3333]]
error = "empty"

[[case]]
name = "reading not finite"
readings = [[8, "nan"], [24, 13.3333]]
error = "not finite"

[[case]]
name = "wrong sign"
readings = [[8, -7.6], [24, 12.4]]
error = "positive"

[[case]]
name = "zero reading"
readings = [[8, 0.0], [24, 12.4]]
error = "positive"

[[case]]
name = "halved reading below range"
readings = [[8, 3.8], [24, 12.4]]
error = "outside"

[[case]]
name = "halved reading of a fast core, caught by the ratio"
readings = [[8, 5.94], [24, 18.6667]]
error = "ratio"

[[case]]
name = "reading far above range"
readings = [[8, 8.4848], [24, 30.0]]
error = "outside"

[[case]]
name = "core too low to reach the target"
readings = [[8, 5.0909], [24, 8.0]]
error = "trim range"

[[case]]
name = "target below the trim range"
readings = [[8, 8.4848], [24, 13.3333]]
target = 5.5
error = "trim range"

[[case]]
name = "target above the trim range"
readings = [[8, 8.4848], [24, 13.3333]]
target = 16.0
error = "trim range"

[[case]]
name = "target not a number"
readings = [[8, 8.4848], [24, 13.3333]]
target = nan
error = "not a finite current"

[[case]]
name = "target infinite"
readings = [[8, 8.4848], [24, 13.3333]]
target = inf
error = "not a finite current"

[[case]]
name = "reading at a code the procedure does not read"
readings = [[8, 8.4848], [16, 10.9]]
error = "reads codes"

[[case]]
name = "two readings at one code"
readings = [[8, 8.4848], [8, 8.4848], [24, 13.3333]]
error = "two readings"
