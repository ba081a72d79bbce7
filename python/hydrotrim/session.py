# Interactive ngspice session

import subprocess

DONE = "@@done"


class Session:
    # One ngspice process on a deck, so that a search pays for loading the models once.
    def __init__(self, deck, log, saves, error):
        self.error = error
        self.log = open(log, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck.name], cwd=deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(["set num_threads=1", "save " + " ".join(saves)])

    def command(self, lines):
        # Send control lines and return what ngspice printed up to the marker echoed after them.
        self.process.stdin.write("\n".join(lines + [f"echo {DONE}"]) + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == DONE:
                return "".join(output)
            output.append(line)
        raise self.error("ngspice ended before answering")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        code = self.process.wait(timeout=60)
        self.log.close()
        return code
