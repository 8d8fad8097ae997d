divider with a known answer
v1 a 0 3
r1 a b 2k
r2 b 0 1k
.control
op
print v(b)
let half = v(b)
print half
.endc
.end
