* level $index: $pin at $level V
vpin$index pin$index 0 dc $level ac 1
hprobe$index probe$index 0 vpin$index 1
x$index $ports $cell
$load
.measure ac im_$index find vi(probe$index) at=$frequency
