# Default design point of specs/blh_sg13g2.yaml, as sizing tests input

# Copied from build/design/blh.point.json of `make design`, to four or five digits,
# so that the sizing tests do not depend on an optimiser run. It sizes to
# the devices of the committed cells/blh.sizes.json, whose op bench figures
# stand in measured.txt.
spec: specs/blh_sg13g2.yaml
i_nl: 10.00 nA
c1: 0.1167 pF
i_lp: 19.10 pA
c2: 1.9816 pF
a_amp: 68.78
g0: 1.837 uS
shift: 0.28 V
