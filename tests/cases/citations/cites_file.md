# a planted project file that names a reference by its file name
The table follows made-up-reference-42.txt, requirement 2.
