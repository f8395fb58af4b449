* deck whose cycle numbers are written twice or not as whole numbers
.param measure=31
.param measure=30
.param fire1=4.5n
