# results

<!-- begin generated results -->

typed table

<!-- end generated results -->

after
