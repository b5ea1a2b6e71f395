# No [library] table
[[cell]]
name = "case_relative_inside"
