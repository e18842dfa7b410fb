Production trim
===============

Every part is trimmed once on the tester, at 27 C and 1.8 V. The bias code (bias_trim4..0) sets the trimmed bias current, which ibias_mon copies, to 10 uA, and the offset code (os_trim6..0) brings the differential output offset as near zero as the offset DAC allows. The codes are picked by the robia_trim package (trim/) from the tester's measurements, which its command ``robia-trim`` reads from two files. The trim and trimmed benches run the same procedure on ngspice measurements, so the procedure that ships is the one that the sign-off verifies.

Production flow
---------------

The part is held on (pd low) at 1.8 V and 27 C with 1 pF on each output, ibias_mon is held at vdd/2, and both inputs are driven at vdd/2. Each measurement is a settled value. The trim bench releases pd at 5 ns and averages ibias_mon from 50 to 80 ns and the outputs from 250 to 300 ns.

The flow runs in passes. After each pass the tester adds its rows to the file and runs ``robia-trim``, which names in the result file the codes that the next pass must measure. A search is closed when it names none.

1. Bias probe pass. At offset code 0, ibias_mon is measured at bias codes 0, 16 and 31 and written to the bias file. ``robia-trim --bias bias.csv --out trim.csv`` then picks the bias code.
2. Bias search passes. The codes in next_bias_codes are measured and added to the bias file, and the command is run again, until next_bias_codes is empty.
3. Offset probe pass. At the picked bias code, the output is measured at offset codes -32, 0 and 32 with the inputs shorted (vid_mv 0), and once more at offset code 0 with a differential input of about 20 mV, the gain step. These rows and the bias code go into the offset file, and ``robia-trim --bias bias.csv --offset offset.csv --out trim.csv`` picks the offset code.
4. Offset search passes. The code in next_offset_codes is measured with the inputs shorted and added to the offset file, and the command is run again, until next_offset_codes is empty.
5. Both codes of the result file are programmed into the part.

A shorter flow can stop after either probe pass. The pick is then predicted from the probes, and the result file says so. The offset file must always be taken at the bias code that the bias file picks, so a bias pass that moves the pick makes the offset file inconsistent, and the command refuses it.

The bias current rises with the code as (16 + code)/32 of the reference. The bias search is closed when the bias file holds two adjacent codes whose currents bracket 10 uA, or code 0 at 10 uA or more, or code 31 at 10 uA or less. The pick is then the measured code nearest 10 uA, the lower one on a tie. Until then the pick and its current are interpolated between the nearest measured codes on either side of 10 uA (extrapolated from the two nearest at an end of the range), and the two codes either side of the crossing are named for the next pass. Each pass narrows the bracket, so the search closes.

The offset DAC adds a roughly constant step per code to the output offset, but unit mismatch bends it, so its slope is fitted on every part and never assumed. The slope is fitted through every offset at vid_mv 0. The residual of the measured code with the least output offset, over the slope and rounded, points at the next code. The search is closed when that code is the same one or one already measured, and the pick is then the measured code with the least output offset. Until then the pick is the code pointed at, with its offset predicted from the slope. The gain is the slope of vod_mv against vid_mv over the rows of the gain step, and the input-referred offset is the output offset over the gain's magnitude, so it carries the sign of the output offset.

The trim bench (bench/trim.py) runs steps 1 to 4 on each corner and mismatch sample and writes bias.csv, offset.csv and the result, trim.csv, into its run folder. Its offset_trimmed and bias_trimmed figures are the result's input-referred offset and bias error, both measured. The trimmed benches (bench/trimmed.py) run steps 1 and 2 at 27 C and 1.8 V and then simulate their deck at the picked bias code, and write bias.csv and trim.csv. Both call the function that the command calls (robia_trim.trim_files) on the files they wrote.

In the trim bench at tt, on the nominal part and its 20 mismatch samples (``signoff sim signoff/robia.toml trim --corner tt -j 2`` on commit 2c4a3cd), every search closed. The bias files held 4 to 6 codes, after one or two search passes, and the offset files 3 to 5 codes at vid_mv 0 besides the gain step, after zero to two. The trimmed offset was 0.314 mV at worst (sample 11, whose DAC steps by twice its fitted slope between codes -7 and -8) and the bias error -1.23 to 1.60%. The offset figures are those of the sign-off run of commit c1aabae, whose bench searched through measurement callbacks (0.314 mV, and 2.92 mV and 8.11 uV/C for the untrimmed offset and the drift).

Command
-------

::

   robia-trim --bias BIAS.csv [--offset OFFSET.csv] --out RESULT.csv

The command checks both files in full before it writes anything. It writes the result file by a rename, so a failed run leaves no partial file, and an earlier pass's result file stays as it was. ``robia-trim --help`` prints the usage, and ``python3 -m robia_trim`` runs the same command.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - result file written, one summary line and the codes to measure next on standard output
   * - 1
     - a file is missing, garbled, out of range or inconsistent, one line on standard error, nothing written
   * - 2
     - wrong arguments, one line on standard error, nothing written

File formats
------------

Every file is UTF-8 text of comma-separated values. The first line that is not blank and does not begin with ``#`` is the header, which must hold exactly the columns below in their order, with the unit in the column name. Each further line is one measurement. Blank lines and lines that begin with ``#`` are skipped, so a tester can add lot and wafer notes. Codes are whole numbers, and values are decimal numbers, with an exponent if needed. A file holds one part, whose name is made of letters, digits and ``_ . : / + -`` and begins with a letter or digit. The two files of a part must name the same part.

Bias file
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - part
     -
     - part name, the same on every row
   * - bias_code
     -
     - bias code 0 to 31, each code on one row only
   * - ibias_ua
     - uA
     - current sunk by ibias_mon, 1 to 100 uA

::

   part,bias_code,ibias_ua
   W07-X12Y31,0,5.741473
   W07-X12Y31,16,11.34888
   W07-X12Y31,31,16.51578
   W07-X12Y31,12,9.957193
   W07-X12Y31,13,10.30528

Offset file
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - part
     -
     - part name, the same on every row and in the bias file
   * - bias_code
     -
     - bias code at which the file was taken, the same on every row and equal to the bias file's pick
   * - offset_code
     -
     - signed offset code -63 to 63 (os_trim6 high for a negative code)
   * - vid_mv
     - mV
     - differential input v(inp) - v(inn) at the pins, 0 with the inputs shorted, at most 250 mV either way
   * - vod_mv
     - mV
     - differential output v(outp) - v(outn), at most 3800 mV either way

Rows at vid_mv 0 are the offsets, at two offset codes at least. Rows at any other vid_mv form the gain step. They must all be at one offset code, and with that code's row at vid_mv 0, if there is one, they must give two input voltages at least. No offset code may appear twice at the same vid_mv.

::

   part,bias_code,offset_code,vid_mv,vod_mv
   W07-X12Y31,12,-32,0,-30.2
   W07-X12Y31,12,0,0,12
   W07-X12Y31,12,32,0,54.2
   W07-X12Y31,12,0,19.67,-66.5
   W07-X12Y31,12,-9,0,0.12

Result file
~~~~~~~~~~~

The result file has the header and one row. The offset columns are empty when no offset file is given.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - part
     -
     - part name
   * - bias_code
     -
     - picked bias code
   * - ibias_ua
     - uA
     - ibias_mon current at the picked code
   * - bias_error_pct
     - %
     - that current less 10 uA, over 10 uA
   * - bias_basis
     -
     - ``measured`` when the bias file holds the picked code, ``predicted`` when it is interpolated
   * - offset_code
     -
     - picked offset code
   * - offset_mv
     - mV
     - input-referred offset at the picked codes, the output offset over the gain's magnitude
   * - offset_basis
     -
     - ``measured`` when the offset file holds the picked code, ``predicted`` when it comes from the slope
   * - gain
     - V/V
     - gain from the gain step, about -4
   * - next_bias_codes
     -
     - bias codes to measure in the next pass, separated by spaces, empty when the bias search is closed
   * - next_offset_codes
     -
     - offset codes to measure in the next pass, empty when the offset search is closed

::

   part,bias_code,ibias_ua,bias_error_pct,bias_basis,offset_code,offset_mv,offset_basis,gain,next_bias_codes,next_offset_codes
   W07-X12Y31,12,9.9572,-0.428,measured,-9,0.0301,measured,-3.9908,,

Errors
------

The command refuses a part's files, with the file's name and, where it applies, the line, when any of the following holds. The ranges are far wider than a working part needs and far narrower than a slip of unit, so a current written in amperes or picoamperes, or an output in volts or microvolts, is caught.

.. list-table::
   :header-rows: 1

   * - Check
     - Refused when
   * - file
     - it is missing, a folder, not UTF-8 text, empty, or holds a header and no rows
   * - header
     - its columns differ from the format's, in name, unit or order
   * - row
     - it has another number of cells than the header
   * - part
     - a name has other characters, a file holds two parts, or the two files name different parts
   * - codes
     - a code is not a whole number or lies outside 0 to 31 (bias) or -63 to 63 (offset), or is given twice
   * - values
     - a cell is not a finite number, ibias_ua is zero or negative or outside 1 to 100 uA, vid_mv is outside -250 to 250 mV, or vod_mv is outside -3800 to 3800 mV
   * - bias law
     - fewer than two bias codes are given, the current does not rise with the code, or a current departs more than 30% from the least-squares fit of (16 + code)/32 to the reference
   * - offset DAC
     - fewer than two offset codes are given at vid_mv 0, the fitted offset moves less than 1 mV across them or less than five times the fit's scatter, or it falls as the code rises
   * - gain step
     - there is none, it lies at two offset codes, it gives one input voltage only, or the gain is outside -5 to -3 (a step of zero, swapped inputs or outputs, or a halved or doubled input)
   * - bias code
     - the offset file holds two bias codes, or was taken at another bias code than the bias file picks
   * - result
     - the result file would overwrite a tester file, or cannot be written
