"""ZamSenseMacro design scripts."""
