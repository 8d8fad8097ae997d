deck with an unknown model
v1 a 0 3
m1 a a 0 0 nosuchmodel w=1 l=1
.control
op
print v(a)
.endc
.end
