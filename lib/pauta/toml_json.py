# TOML file printed as JSON
import json, re, sys

# A failure exits with status 3 and prints only what follows the file name,
# so the name stays exactly as the Tcl side gave it.
def fail(message):
    print(message)
    sys.exit(3)

try:
    import tomllib
except ImportError:
    fail(": python3 is Python %s, which has no tomllib (3.11 or later is needed)" % sys.version.split()[0])

# Keep floats as written (0.90 stays 0.90, 1e-3 stays 1e-3), so values match the file as text
class Float(str):
    pass

# Name any value that JSON cannot hold
def plain(value, key):
    if isinstance(value, dict):
        return {name: plain(item, key + "." + name if key else name) for name, item in value.items()}
    if isinstance(value, list):
        return [plain(item, "%s[%d]" % (key, index + 1)) for index, item in enumerate(value)]
    if isinstance(value, Float) and value.lstrip("+-") in ("inf", "nan"):
        fail(": %s = %s is not a finite number, which JSON cannot hold" % (key, value))
    if not isinstance(value, (str, int)):
        fail(": %s = %s is a TOML %s, which JSON cannot hold" % (key, value, type(value).__name__))
    return value

# Read the file
try:
    with open(sys.argv[1], "rb") as file:
        data = file.read()
except OSError:
    fail(": TOML file is missing or unreadable")

try:
    text = data.decode()
except UnicodeDecodeError as error:
    fail(":%d: the file is not UTF-8 text (%s)" % (data.count(b"\n", 0, error.start) + 1, error.reason))

# Parse it, turning the error position into a line
try:
    document = tomllib.loads(text, parse_float=lambda digits: Float(digits.replace("_", "")))
except tomllib.TOMLDecodeError as error:
    message = str(error)
    place = re.fullmatch(r"(.*) \(at line (\d+), column \d+\)", message, re.S)
    if place:
        fail(":%s: %s" % (place[2], place[1]))
    if message.endswith("(at end of document)"):
        fail(":%d: %s" % (text.rstrip().count("\n") + 1, message))
    fail(": " + message)

json.dump(plain(document, ""), sys.stdout)
