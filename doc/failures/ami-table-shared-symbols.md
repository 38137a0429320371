# Two builds of the AMI model shared one impulse table

The impulse table in `views/majolica_lock_rx_ctle.hpp` was written as C++17 `inline` arrays. The tests that build the model on a small table of their own (`tests/test_views.py`, two boost codes in either order) then read the shipped table instead: boost code 3 at tt was refused with "known: 0, 1, 2", and corner ss was refused with "known: tt".

The cause is the dynamic linker. An `inline` variable is exported as a unique symbol (`u` in `nm -D`), and unique symbols are bound to the first definition loaded in the process, even when each library is opened with `RTLD_LOCAL` as pyibis-ami opens it. The test library kept its own table length but read the shipped library's entries. A simulator that loads two versions of the model in one process would meet the same fault.

The generator now writes the table as plain `const` arrays, which have internal linkage in C++, so every build reads its own table and the library exports no table symbol.
