* pick.sp from the top folder first
.include pick.sp
