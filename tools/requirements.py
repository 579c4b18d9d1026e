"""Print the dependencies of pyproject.toml, test extras included, for pip."""

import sys
import tomllib

with open(sys.argv[1], "rb") as stream:
    project = tomllib.load(stream)["project"]
names = list(project.get("dependencies", []))
for extra in project.get("optional-dependencies", {}).values():
    names += extra
print(" ".join(names))
