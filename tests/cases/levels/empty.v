// Level check case: an empty file
