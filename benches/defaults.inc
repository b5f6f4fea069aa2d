* bench defaults, each of which a sweep may set with signoff sim --at
.param iref=1.5u gain_step=3
