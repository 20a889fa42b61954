// ---------------------------------------------------------------------------
// pool.h  worker processes that each own one ngspice session
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "spice/session.h"

namespace gadrive::spice {

using json = nlohmann::json;

// Runs in the child: the session is open, the handler answers one request.
using Handler = std::function<json(Session&, const json&)>;
using Setup   = std::function<void(Session&)>;

// A worker is a forked process with its own libngspice, run folder and
// deck. Requests and replies are single JSON lines over a socket pair.
class Worker {
 public:
  Worker(std::string name, std::string run_folder, Settings settings, Setup setup,
         Handler handler);
  ~Worker();
  Worker(const Worker&)            = delete;
  Worker& operator=(const Worker&) = delete;

  void send(const json& request);
  json receive();
  json call(const json& request);

  const std::string& name() const { return name_; }
  int fd() const { return socket_; }

 private:
  std::string name_;
  int         socket_ = -1;
  int         pid_    = -1;
  std::string pending_;
};

// Fixed-size pool: at most `jobs` requests are in flight at once.
class Pool {
 public:
  explicit Pool(int jobs) : jobs_(jobs < 1 ? 1 : jobs) {}

  Worker& add(std::string name, std::string run_folder, Settings settings, Setup setup,
              Handler handler);
  Worker& worker(size_t index) { return *workers_.at(index); }
  size_t  size() const { return workers_.size(); }

  // requests as (worker index, request); replies in the same order. A reply
  // with "error" fails the whole batch after every reply is in.
  std::vector<json> run(const std::vector<std::pair<size_t, json>>& requests);

 private:
  int                                  jobs_;
  std::vector<std::unique_ptr<Worker>> workers_;
};

// the core count, or GADRIVE_JOBS when set
int default_jobs();

}  // namespace gadrive::spice
