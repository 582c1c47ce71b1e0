# Controller library not found through the shared include

With the controller wiring moved into `benches/controller.inc`, the model bench failed at tt before its first figure: `Cannot open shared library $ROOT/build/rtl/coifa_ctrl_cosim.so`. The include then held the `d_cosim` model line with `$ROOT` in its path.

signoff copies an included file's text into the run deck and replaces `$ROOT` there, so the calibration rows ran and gave the same figures as before. The command benches do not pass through that step. The model bench rewrites the calibration deck's own lines, with `$ROOT` replaced, and points its includes at the project's files, which ngspice then reads unchanged. The `retrim` bench had inlined the include with its own replacement and ran, but it would have missed any later user of the include in the same way.

The model line now stays in each deck that uses the include (`benches/calibration.sp` and the decks of `benches/retrim.py`), and the include holds only the bridges, the `d_cosim` instance and the pin buffers. A unit test of the `retrim` bench fails if a line of the include outside its comments names `$ROOT` or gives the model. The model bench then gave `retrim_code_error = 0` at tt, and the calibration rows at tt (nominal and two samples) and the `retrim` bench at tt printed the same figures as before the include.
