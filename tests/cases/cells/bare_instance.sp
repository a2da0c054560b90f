bare: an instance line cut short
X1
.end
