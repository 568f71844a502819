# Spur bench test inputs

Small files in the form of the spur bench's waveform file (ngspice `wrdata` with `wr_singlescale`
and `wr_vecnames`: a header line, then time and the pump's output current and vctrl), written by
hand for tests/test_spur.py: good.dat reads; garbled.dat holds a letter O for a zero, nan.dat a
value that is not a number, wrong_columns.dat another vector's name, no_header.dat no header,
short.dat too few rows, empty.dat nothing. Each of these must stop the bench.
