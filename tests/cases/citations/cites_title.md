# a planted project file that cites by title and section
The table follows the statement of work, requirement 2.
