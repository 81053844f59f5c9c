* node ${node}
alter @${probe}[acmag] = 1
ac lin 1 ${freq} ${freq}
let cnode_${point} = imag(1/v(xdut.${node}))/(2*pi*${freq})
print cnode_${point}
alter @${probe}[acmag] = 0
